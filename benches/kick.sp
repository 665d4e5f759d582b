* kick: comparator kick left on the detector's outputs, against an unstrobed copy, with the port power rising through the trip

* CODE AND RAMP
* The class-E chain at code 7 drives the port, as in the trip bench, with vstore rising through the
* trip faster: from about 0.8 dB below the design trip to 0.8 dB above it over the twelve clocks
* from the first strobe, about 0.13 dB a clock, so the comparator's decision turns within the sweep
* at every corner. The start is told apart by vdd18 and the temperature, as in the trip bench.
.param code=7 sweep_span=0.38
Bstore store_ideal 0 V = {vdd} - 0.095 - (vdd18 > 1.85 ? 0.10 : (vdd18 > 1.75 ? 0.18 : (temper > 25 ? 0.20 : 0.29))) + sweep_span*min(max(time - 90n, 0)/240n, 1)
Rstore_esr store_ideal vstore 0.1

* SUPPLIES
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

* Static code lines, as in the trip bench.
Vbit0 bit0 0 {vdd18*(code-2*floor(code/2))}
Vbit1 bit1 0 {vdd18*floor((code-4*floor(code/4))/2)}
Vbit2 bit2 0 {vdd18*floor(code/4)}
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k
Vclear clear 0 0

* DUT
* The ground is node 0 itself, as in the other benches.
Xpredriver rf_in rf_en gate vdd18 0 predriver
Xstage gate drain vdd18 0 class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 0 tuning_array
Xfilter sec ant 0 output_filter
Rload ant 0 50
Xdetector ant vref clear det rep vdd18 0 peak_detector
Xcomparator det rep clk reached vdd18 0 comparator
Xlatch_load reached 0 0 vdd18 vdd18 reached_buffered sky130_fd_sc_hd__buf_2

* KICK REFERENCE
* A second detector on the same port, loaded by a comparator that is never strobed, so its det and
* rep see the same static input capacitance and no kick. It has its own vref source, so the DUT's
* reference drop is unchanged.
Xdetector_copy ant vref_copy clear det_copy rep_copy vdd18 0 peak_detector
Xcomparator_copy det_copy rep_copy 0 reached_copy vdd18 0 comparator

* nominal reference, untrimmed at every corner
.param vref=1.64
.tran 25p 340n 0 25p

.include $ROOT/benches/kick.measure
.end
