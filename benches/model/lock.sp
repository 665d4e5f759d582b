* model agreement: the whole circuit at 2.3 V through one search and lock
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the top level, copied into the run folder with its paths filled in
.include azutune.sp

* SUPPLIES
Vstore store_ideal 0 2.3
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* CLOCK AND CONTROL
* clk rises at every multiple of 20 ns; the one trigger is launched on the falling edge at 110 ns
Vclk clk_src 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd18})
Rrst rst_src rst_n 1k
Vrf_en rf_en_src 0 pwl(0 0 20n 0 20.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vrf_in rf_in_src 0 pulse(0 {vdd18} 20n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Vtrig trig_src 0 pwl(0 0 110n 0 110.2n {vdd18} 130n {vdd18} 130.2n 0)
Rtrig trig_src trigger 1k
Ctrig trigger 0 100f

* DUT AND LOAD
* The ground is node 0 itself, as in the lock bench.
Xdut rf_in rf_en ant vstore vdd18 0 clk trigger rst_n vref locked code0 code1 code2 azutune
Rload ant 0 50
Cload_locked locked 0 100f

.param vref=1.64
.tran 25p 400n 0 25p

.control
set num_threads=1
save v(ant) v(locked) v(code0) v(code1) v(code2) v(vdd18)

* The run stops 22 ns after the lock, once the power window below has passed. locked is watched only
* from the trigger on, because before the reset its buffer may sit anywhere.
stop when time > 120n
run
delete all
stop when v(locked) > 0.9
resume
let lock_time = time[length(time)-1]
let stop_time = lock_time + 22n
delete all
stop when time > $&stop_time
resume

meas tran rail avg v(vdd18) from=5n to=15n
let half = rail/2
let period = 1/915e6
let window = 10*period
let c1 = v(ant)*cos(2*pi*915e6*time)
let s1 = v(ant)*sin(2*pi*915e6*time)
let lock_time = -1
meas tran lock_time when v(locked)=half rise=1 td=110n
let from = lock_time + 10n
let to = from + window
meas tran a1 integ c1 from=$&from to=$&to
meas tran b1 integ s1 from=$&from to=$&to
let amp = 2*sqrt(a1*a1+b1*b1)/window
let transistor_dbm = 10*log10(amp*amp/100/1e-3)
let sample = lock_time + 5n
meas tran bit0 find v(code0) at=$&sample
meas tran bit1 find v(code1) at=$&sample
meas tran bit2 find v(code2) at=$&sample
let transistor_code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
let transistor_clocks = (lock_time - 110n)/20n
print transistor_dbm transistor_code transistor_clocks
.endc
.end
