* array_ac: series impedance of the tuning array from cold to vss at 915 MHz, every code

* SUPPLY AND CODE LINES
.param code=0
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5
.include $ROOT/benches/code_lines.inc

* DUT
* A 1 A AC current into cold reads the impedance as v(cold). The 1 Gohm return gives cold its DC path.
Xarray cold code0 code1 code2 vdd18 0 bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well 0 array_wells
.include $ROOT/circuits/array_nodeset.inc
Iprobe 0 cold dc 0 ac 1
Rreturn cold 0 1g

.control
set num_threads=1
let index = 0
while index < 8
  alterparam code = $&index
  reset
  ac lin 1 915meg 915meg
  let cap_pf = -1e12/(2*pi*915e6*imag(v(cold)))
  let esr_ohm = real(v(cold))
  let q = -imag(v(cold))/real(v(cold))
  echo "code = $&index"
  echo "cap_pf = $&cap_pf"
  echo "q = $&q"
  echo "esr_ohm = $&esr_ohm"
  let index = index + 1
end
.endc

.include $ROOT/circuits/array_wells.sp
.end
