* codes: output network at forced codes 0 to 7, from a burst start at rest

* SUPPLIES
* The storage capacitor is a large bench capacitor behind its ESR, charged to {vdd}.
Vstore store_ideal 0 {vdd}
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* STIMULUS
* rf_en and rf_in rise at 10 ns from rest, rf_in idling low before
Vrf_en rf_en_src 0 pwl(0 0 10n 0 10.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vrf_in rf_in_src 0 pulse(0 {vdd18} 10n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vclear clear 0 0

* CODE LINES
* Forced codes through the product's code-line cells, so that each bit turns on about 1 ns after its
* line rises and off at once. The lines return from code 7 to 0 at 270 ns, as at a capture.
Vcode0 code0_src 0 pwl(0 0 60n 0 60.1n {vdd18} 90n {vdd18} 90.1n 0 120n 0 120.1n {vdd18} 150n {vdd18} 150.1n 0
+ 180n 0 180.1n {vdd18} 210n {vdd18} 210.1n 0 240n 0 240.1n {vdd18} 270n {vdd18} 270.1n 0)
Vcode1 code1_src 0 pwl(0 0 90n 0 90.1n {vdd18} 150n {vdd18} 150.1n 0 210n 0 210.1n {vdd18} 270n {vdd18} 270.1n 0)
Vcode2 code2_src 0 pwl(0 0 150n 0 150.1n {vdd18} 270n {vdd18} 270.1n 0)
Xcode0_delay1 code0_src 0 0 vdd18 vdd18 code0_delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xcode0_delay2 code0_delay1 0 0 vdd18 vdd18 code0_delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xcode0_gate code0_src code0_delay2 0 0 vdd18 vdd18 code0_gated sky130_fd_sc_hd__and2_4
Xcode0 code0_gated 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_8
Xcode1_delay1 code1_src 0 0 vdd18 vdd18 code1_delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xcode1_delay2 code1_delay1 0 0 vdd18 vdd18 code1_delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xcode1_gate code1_src code1_delay2 0 0 vdd18 vdd18 code1_gated sky130_fd_sc_hd__and2_4
Xcode1 code1_gated 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_8
Xcode2_delay1 code2_src 0 0 vdd18 vdd18 code2_delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xcode2_delay2 code2_delay1 0 0 vdd18 vdd18 code2_delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xcode2_gate code2_src code2_delay2 0 0 vdd18 vdd18 code2_gated sky130_fd_sc_hd__and2_4
Xcode2 code2_gated 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_8

* The operating point starts the lines at their level at rest. Without it, at slow_cold and 2.3 V
* Newton overflowed in a gate resistor's body expression before gmin stepping found the point.
.nodeset v(code0)=0 v(code1)=0 v(code2)=0

* DUT
* The ground is node 0 itself. Behind a 0 V source the kit's well diodes, whose series resistance
* scales to about 1e-12 ohm, stopped the transient on a source branch (timestep too small).
Xpredriver rf_in rf_en gate vdd18 0 predriver
Xstage gate drain vdd18 0 class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 0 bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well 0 array_wells
.include $ROOT/circuits/array_nodeset.inc
Xfilter sec ant 0 output_filter
Xdetector ant vref clear det rep vdd18 0 peak_detector
Rload ant 0 50

.param vref=1.64
.tran 25p 300n 0 25p

.include $ROOT/benches/codes.measure
.end
