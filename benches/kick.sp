* kick: comparator kick left on the detector's outputs, against an unstrobed copy, with the port power rising through the trip

* CODE AND RAMP
* The class-E chain at code 7 drives the port, as in the trip bench, with vstore rising through the
* trip faster: from about 0.8 dB below the design trip (0.1 V under the trip bench's start) to 0.8 dB
* above it over the twelve clocks from the first strobe, about 0.13 dB a clock, so the comparator's
* decision turns within the sweep at every corner.
.param code=7 sweep_span=0.38
Bstore store_ideal 0 V = {vdd} - v(start_offset) - 0.1 + sweep_span*min(max(time - 90n, 0)/240n, 1)

* CLOCK
* clk stays low, with the comparator precharged, until the first strobe at 90 ns, so both
* detectors settle without kicks before it.
Vclk clk_src 0 pulse(0 {vdd18} 90n 200p 200p 9.8n 20n)

.include $ROOT/benches/chain.inc

* KICK REFERENCE
* A second detector on the same port, loaded by a comparator that is never strobed, so its det and
* rep see the same static input capacitance and no kick. It has its own vref source, so the DUT's
* reference drop is unchanged.
Vref_copy vref_copy_src 0 {vref}
Rref_copy vref_copy_src vref_copy 100
Xdetector_copy ant vref_copy clear det_copy rep_copy vdd18 0 peak_detector
Xcomparator_copy det_copy rep_copy 0 reached_copy vdd18 0 comparator

* nominal reference, untrimmed at every corner
.param vref=1.64
.tran 25p 340n 0 25p

.include $ROOT/benches/kick.measure
.end
