* model fit: the chain at every code and three supplies, with a capture reset after each sweep
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
Vstore store_ideal 0 pwl(@VSTORE@)
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* STIMULUS
Vrf_en rf_en_src 0 pwl(0 0 10n 0 10.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vrf_in rf_in_src 0 pulse(0 {vdd18} 10n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Vclk clk_src 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vref vref_src 0 {vref}
Rref vref_src vref 100

* CODE LINES AND CLEAR
* Through the logic's own line drivers, with bit turn-ons 1 ns after turn-offs. The schedule is the
* bench's: the logic itself is not simulated here, because with its co-simulation in this deck the
* transient stopped at the burst start (timestep too small).
Vcode0 code0_src 0 pwl(@CODE0@)
Vcode1 code1_src 0 pwl(@CODE1@)
Vcode2 code2_src 0 pwl(@CODE2@)
Vclear clear_src 0 pwl(@CLEAR@)
Xcode0 code0_src 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_8
Xcode1 code1_src 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_8
Xcode2 code2_src 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_8
Xclear clear_src 0 0 vdd18 vdd18 clear sky130_fd_sc_hd__buf_1

* CHAIN
Xpredriver rf_in rf_en gate vdd18 0 predriver
Xstage gate drain vdd18 0 class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 0 bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well 0 array_wells
.include $ROOT/circuits/array_nodeset.inc
Xfilter sec ant 0 output_filter
Xdetector ant vref clear det rep vdd18 0 peak_detector
Xcomparator det rep clk reached vdd18 0 comparator
Xlatch_load reached 0 0 vdd18 vdd18 reached_buffered sky130_fd_sc_hd__buf_2
Rload ant 0 50

.param vref=1.64
* The step is a 44th of the carrier period, so that a period is a whole number of linearized points.
.tran 24.8385p @STOP@ 0 24.8385p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vstore) v(xdetector.peak) v(xdetector.peak_rep) v(det) v(rep) v(clear)
save v(code0) v(code1) v(code2)
run
linearize v(ant) i(vstore) v(xdetector.peak) v(xdetector.peak_rep) v(det) v(rep) v(clear) v(code0) v(code1) v(code2)
wrdata fit.dat v(ant) i(vstore) v(xdetector.peak) v(xdetector.peak_rep) v(det) v(rep) v(clear) v(code0) v(code1) v(code2)
.endc
.end
