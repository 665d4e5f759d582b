* trip: detector and comparator trip point on the class-E chain at a fixed code, vstore rising slowly through the trip

* CODE AND RAMP
* vstore rises over 440 ns from a start picked per corner. The rows run every corner at vdd = 2.0,
* so the start is told apart by vdd18 (1.8 at tt, 1.71 at both slow corners, 1.89 at fast_cold) and
* by the temperature, which ngspice gives to a B source but not to a .param. The ramp covers about
* 1.1 dB (0.05 dB a clock), and 2 dB at slow_cold, where the mismatch samples spread the trip by
* more than that.
.param code=7 ramp_span=0.25 wide_span=0.45

* SUPPLIES
Bstore store_ideal 0 V = {vdd} - (vdd18 > 1.85 ? 0.08 : (vdd18 > 1.75 ? 0.26 : (temper > 25 ? 0.2 : 0.43))) + (vdd18 < 1.75 && temper < 25 ? wide_span : ramp_span)*min(max(time - 90n, 0)/440n, 1)
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* STIMULUS
* clk stays low, with the comparator precharged, until the first strobe at 90 ns, so both
* detectors settle without kicks before it.
Vrf_en rf_en_src 0 pwl(0 0 10n 0 10.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vrf_in rf_in_src 0 pulse(0 {vdd18} 10n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Vclk clk_src 0 pulse(0 {vdd18} 90n 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vref_copy vref_copy_src 0 {vref}
Rref_copy vref_copy_src vref_copy 100

* Code lines and the detector reset are driven as the logic's output cells drive them.
Vbit0 bit0 0 {vdd18*(code-2*floor(code/2))}
Vbit1 bit1 0 {vdd18*floor((code-4*floor(code/4))/2)}
Vbit2 bit2 0 {vdd18*floor(code/4)}
Xcode0 bit0 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_8
Xcode1 bit1 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_8
Xcode2 bit2 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_8
Xclear 0 0 0 vdd18 vdd18 clear sky130_fd_sc_hd__buf_2

* DUT
* The ground is node 0 itself. Behind a 0 V source the kit's well diodes, whose series resistance
* scales to about 1e-12 ohm, stopped the transient on a source branch (timestep too small).
Xpredriver rf_in rf_en gate vdd18 0 predriver
Xstage gate drain vdd18 0 class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 0 tuning_array
Xfilter sec ant 0 output_filter
Xdetector ant vref clear det rep vdd18 0 peak_detector
Xcomparator det rep clk reached vdd18 0 comparator
Xlatch_load reached 0 0 vdd18 vdd18 reached_buffered sky130_fd_sc_hd__buf_2
Rload ant 0 50

* KICK REFERENCE
* A second detector on the same port, loaded by a comparator that is never strobed, so its det and
* rep see the same static input capacitance and no kick. It has its own vref source, so the DUT's
* reference drop is unchanged.
Xdetector_copy ant vref_copy clear det_copy rep_copy vdd18 0 peak_detector
Xcomparator_copy det_copy rep_copy 0 reached_copy vdd18 0 comparator

* nominal reference, untrimmed at every corner
.param vref=1.64
.tran 25p 540n 0 25p

.include $ROOT/benches/trip.measure
.end
