* trip: detector and comparator trip point on the class-E chain at a fixed code, vstore ramping through {vdd}

* SUPPLIES
* 0.3 V over 440 ns moves the port by about 0.06 dB a clock
Vstore store_ideal 0 pwl(0 {vdd+0.15} 100n {vdd+0.15} 540n {vdd-0.15})
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5
Vvss vss 0 0

* STIMULUS
Vrf_en rf_en_src 0 pwl(0 0 10n 0 10.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vrf_in rf_in_src 0 pulse(0 {vdd18} 10n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Vclk clk_src 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vref vref_src 0 {vref}
Rref vref_src vref 100

* The fixed code is the one whose power crosses the design trip near 2.0 V at tt. Code lines and
* the detector reset are driven as the logic's output cells drive them.
.param code=6
Vbit0 bit0 0 {vdd18*(code-2*floor(code/2))}
Vbit1 bit1 0 {vdd18*floor((code-4*floor(code/4))/2)}
Vbit2 bit2 0 {vdd18*floor(code/4)}
Xcode0 bit0 vss vss vdd18 vdd18 code0 sky130_fd_sc_hd__buf_8
Xcode1 bit1 vss vss vdd18 vdd18 code1 sky130_fd_sc_hd__buf_8
Xcode2 bit2 vss vss vdd18 vdd18 code2 sky130_fd_sc_hd__buf_8
Xclear vss vss vss vdd18 vdd18 clear sky130_fd_sc_hd__buf_2

* DUT
Xpredriver rf_in rf_en gate vdd18 vss predriver
Xstage gate drain vdd18 vss class_e_stage
Xtransformer drain vstore sec vss transformer
Xarray sec out code0 code1 code2 vdd18 vss tuning_array
Xfilter out ant vss output_filter
Xdetector ant vref clear det rep vdd18 vss peak_detector
Xcomparator det rep clk reached vdd18 vss comparator
Xlatch_load reached vss vss vdd18 vdd18 reached_buffered sky130_fd_sc_hd__buf_2
Rload ant vss 50

* nominal reference, untrimmed at every corner
.param vref=1.64
.tran 25p 560n 0 25p

.include $ROOT/benches/trip.measure
.end
