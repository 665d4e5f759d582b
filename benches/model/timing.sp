* model fit: the logic's card driving the array's code lines, for the replay's delays
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the logic's card, copied into the run folder with its paths filled in
.include power_control.sp

* SUPPLIES
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* CLOCK AND CONTROL
* reached is tied to ground, so the trigger at 110 ns sweeps the codes from 0 to 7 and locks at 7,
* and the one at 290 ns returns the code from 7 to 0.
Vclk clk_src 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd18})
Rrst rst_src rst_n 1k
Vrf_en rf_en_src 0 pwl(0 0 20n 0 20.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vtrig trig_src 0 pwl(0 0 110n 0 110.2n {vdd18} 130n {vdd18} 130.2n 0 290n 0 290.2n {vdd18} 310n {vdd18} 310.2n 0)
Rtrig trig_src trigger 1k
Ctrig trigger 0 100f

* LOGIC AND ARRAY
* The array loads the code lines, with no RF.
Xcontrol clk rst_n trigger 0 rf_en code0 code1 code2 search locked clear vdd18 0 power_control
Xarray cold code0 code1 code2 vdd18 0 bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well 0 array_wells
.include $ROOT/circuits/array_nodeset.inc
Rcold cold 0 25

.tran 20p 320n 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xcontrol.counter_clk) v(trigger) v(code0) v(code1) v(code2) v(clear)
run
linearize v(clk) v(xcontrol.counter_clk) v(trigger) v(code0) v(code1) v(code2) v(clear)
wrdata timing.dat v(clk) v(xcontrol.counter_clk) v(trigger) v(code0) v(code1) v(code2) v(clear)
.endc
.end
