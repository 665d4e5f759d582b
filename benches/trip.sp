* trip: detector and comparator trip point on the class-E chain at a fixed code, vstore rising slowly through the trip

* CODE AND RAMP
* vstore rises over 280 ns from the chain's start_offset below {vdd}, picked per corner, so that the
* port power climbs from about 0.35 dB below the design trip to 0.35 dB above it, 0.05 dB a clock,
* as in a slow search.
.param code=7 ramp_span=0.17

* STORE AND CLOCK
* clk stays low, with the comparator precharged, until the first strobe at 70 ns, so the detector
* settles without kicks for 60 ns of carrier before it.
Bstore store_ideal 0 V = {vdd} - v(start_offset) + ramp_span*min(max(time - 70n, 0)/280n, 1)
Vclk clk_src 0 pulse(0 {vdd18} 70n 200p 200p 9.8n 20n)

.include $ROOT/benches/chain.inc

* nominal reference, untrimmed at every corner
.param vref=1.64
.tran 25p 360n 0 25p

.include $ROOT/benches/trip.measure
.end
