# azutune

azutune is a 915 MHz class-E power amplifier macro on SKY130 for a wearable sensor patch. It runs
straight from the patch's storage capacitor and holds 12 dBm into 50 ohm while that capacitor droops
from 2.6 V to 2.0 V. No regulator burns the headroom at full charge. Instead a 3-bit series MIM array
after the output transformer retunes the load that the stage sees, and a power control loop steps the
array up from its lowest-power code until a peak detector and a comparator report that the target is
reached. The idea follows the regulator-less amplifier of *A Long-Range, Fully-Integrated,
Regulator-less CMOS Power Amplifier for Wireless Sensor Communications* (Wesson et al.), sections II
and III.

```
 rf_in, rf_en --> predriver --> class_e_stage -- drain --> transformer -- sec -------> output_filter --> ant --> 50 ohm
                  (vdd18)       (switch, cascode,          (Lp = feed,     |           (T low-pass,       |
                                 shunt MIM)                 vstore)       cold          25 to 50 ohm,     |
                                                                           |            2f0 trap)         |
                                                       code[2:0] --> tuning_array --> vss                 |
                                                                                                          v
 clk -----------------------> comparator <-- det, rep -- peak_detector <-------------------------------- ant, vref
  |                               | reached                    ^ clear (hold reset)
  `--> delay buffers --> power_control (RTL) ------------------'
 trigger, rst_n, rf_en --^        |
                                  `--> locked, code[2:0]
```

## Results

The figures come from the clean-clone run of `.ci/run` on commit 8b8d8b7 (2026-12-21), on the
schematic with junction areas, the kit's well diodes and estimated wire loads. No layout is drawn or
extracted yet. The loop locks on settled codes at every corner and supply, and holds 12.06 dBm at tt
and 2.3 V. The worst figure of each row over its corners and supplies is given. Every missed or
unmeasured row is listed with its reason in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| locked power at 2.3 V, tt | 11.5 to 12.5 dBm | 12.06 dBm | tt, 2.3 V | met |
| locked power at 2.0, 2.3, 2.6 V | 11 to 13 dBm | 11.64 to 12.87 dBm | every corner | met |
| lock time | at most 9 clocks | 8.67 clocks | tt, 2.0 V | met |
| locks, holds, relocks | 1 | 1 | every corner and supply | met |
| drain efficiency at 2.3 V, tt | at least 25 % | 46.7 % | tt, 2.3 V | met |
| supply power, both rails, 2.3 V, tt | at most 100 mW | 39.0 mW | tt, 2.3 V | met |
| drain efficiency, every corner (stretch) | at least 30 % | 40.9 % | slow_hot, 2.6 V | met |
| idle with rf_en low | 1 | 1 | every corner and supply | met |
| cascode drain peak at 2.6 V | at most 10.5 V | 9.88 V | fast_cold | met |
| second and third harmonic at the port | at most -30 dBc | -37.1 and -41.3 dBc | fast_cold, 2.0 V | met |
| largest step between codes | at most 0.75 dB | 0.64 dB | slow_cold, 2.0 V | met |
| smallest step between codes | at least 0 dB | 0.08 dB | slow_hot, 2.6 V | met |
| step into the locking code at 2.3 V | at most 0.6 dB | 0.63 dB | slow_cold | missed |
| code 7 at slow_hot, 2.0 V | at least 11.95 dBm | 12.05 dBm | slow_hot | met |
| code 0 at fast_cold, 2.6 V | at most 11.65 dBm | 11.28 dBm | fast_cold | met |
| overshoot across the 3 to 4 carry | at most 0.1 dB | 0.090 dB | fast_cold, 2.0 V | met |
| settling after a code edge | at most 14 ns | 9.3 ns | slow_cold, 2.0 V | met |
| array device and junction voltage | at most 1.8 V | 1.89 V (an on gate at the rail) | fast_cold, 2.6 V | missed |
| off array switch voltage | at most 1.2 V | 1.41 V | slow_cold, 2.6 V | missed |
| array well junction voltage | -1.8 to 0 V | -0.05 V | slow_cold, 2.6 V | met |
| trip shift, no mismatch | -0.3 to 0.3 dB | -0.16 to +0.19 dB | slow_hot, fast_cold | met |
| trip shift at tt and at slow_cold | -0.1 to 0.1 dB | -0.04 and -0.06 dB | tt, slow_cold | met |
| trip yield at slow_cold, 30 samples | at least 0.96 | 1 (-0.27 to +0.17 dB, sigma 0.10 dB) | slow_cold | met |
| comparator latch delay | at most 2 ns | 0.43 ns | slow_cold | met |
| comparator kick on det minus rep | at most 0.05 dB | 0.00007 dB | fast_cold | met |
| comparator gate node beyond a rail | at most 0.3 V | 0.18 V (reached, below vss) | slow_cold | met |
| operating point within the rails (lock, codes, trip, kick) | 1 | 1 | every run | met |

The run took 23 minutes of wall time on 8 cores. By the start and end times of its runs, `signoff
run` spent about 174 CPU minutes: 127 in the twelve lock runs, 29 in the 34 trip runs, 5 in the
four kick runs and 13 in the twelve codes runs. The clean-clone run of 7b53bc5, with the same
circuits and decks that differ only in the kick bench's ramp start, took 28 minutes and about 210
CPU minutes, so the figure moves by a fifth with the machine's load. The clean-clone run of f27e4f6 had spent about 330, and the first cut about 220.

The envelope model, the logic's testbench and flow, the planted faults and the drawn core are not
built yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 915 MHz CMOS drive, 0 to vdd18, idles low between bursts |
| rf_en | input | high during a burst; low holds the switch off, returns the code to 0 and clears locked |
| ant | output | 50 ohm antenna port |
| vstore | supply | storage capacitor, 2.0 to 2.6 V |
| vdd18 | supply | chip 1.8 V rail, +/-5 % |
| vss | ground | |
| clk | input | 50 MHz control clock |
| trigger | input | starts a power search on its rising edge; synchronous to clk, launched on a falling edge |
| rst_n | input | asynchronous reset, active low |
| vref | input | target reference, 1.64 V nominal; loads the pin with about 14 kohm |
| locked | output | the search has ended and the code is held |
| code[2:0] | output | array code, for observation |

rf_en must be high, and RF running, for two clock periods before a trigger is launched, and must stay
high until locked rises. A trigger while rf_en is low is ignored.

## Normal operation

After rst_n the code is 0 (lowest power) and locked is low. The comparator precharges while clk is
low and strobes on each rising edge, and its latch holds `reached` until the next strobe. The
counter runs on clk delayed by eight kit delay buffers (2.4 ns at fast_cold, 3.1 ns at tt, 4.2 ns
at slow_cold), so it reads a settled latch. The first delayed edge after a trigger rises captures
it, returns the code to 0, starts a search and raises `clear` for one period. From the rise of
`clear` the detector grounds its hold node for about 5.6 ns. On each later delayed edge the counter
locks if reached is high or the code is 7, and otherwise counts up. Each code bit turns off about
0.4 ns after the counter edge and turns on about 1 ns later still, so a carry never passes through
a higher code. A code is judged about 15 ns after it changes. A trigger during a search restarts
it. Code 7 is judged by the eighth strobe after the capture, so a lock comes about 8.7 clocks after
a trigger launched on a falling edge.

The stage is a parallel-circuit class-E. A 600 um thin-oxide switch sits under a 1200 um
thick-oxide cascode whose gate is on vdd18. The transformer's 15 nH primary is the feed. Its 6.8 nH
secondary (k = 0.7) drives the output filter from its hot end, and its cold end returns to vss
through the tuning array. The filter is a 90 degree T that presents 25 ohm to the secondary loop
for the 50 ohm port, with a second-harmonic trap in its shunt arm. The low loop resistance keeps the
array voltage near 2.2 to 2.4 V at the highest power. The array has a fixed 2.2 pF and bits of 0.34,
0.67 and 1.34 pF, each a MIM to a node that a stacked pair of nfet_01v8 switches to vss. Both
switches of a pair share one p-well in one deep n-well, biased at 0.4·vdd18, and each gate is
bootstrapped to its drain and source so that an off gate follows the RF midpoint.

## Departures from the plan

- The feed is 15 nH and the shunt MIM 0.5 pF, not 34 nH and 0.45 pF, because the series array
  reflects a shunt capacitance of about Q·G that the plan's network did not count.
- The output filter matches the port to 25 ohm, not 50 ohm, and the secondary is halved, so that the
  array holds about 0.7 of the voltage that a 50 ohm loop gives at the same series Q.
- The counter's delayed edge comes 2.4 to 4.2 ns after the strobe, not 3 to 5.5 ns, so that the code
  still changes 14 ns before the next strobe at slow_cold.
- The detector holds about 1 pF and decays at about 6 mV/ns (its 6 uA sink, by design values), not
  at most 2 mV/ns. A 2 mV/ns follower could not settle within a clock, so the hold node is reset
  from `clear` on every captured trigger and a two-section filter takes the ripple.
- The detector's reset is a 5.6 ns one-shot from `clear`, not a 2 ns pulse from the rise of search.
- rf_en enters power_control, which holds code 0 and ignores triggers while it is low.
- The detector's deep n-wells sit on their followers' sources, not on a bias, so the followers'
  p-well junctions are shorted and only the deep n-well to substrate junctions are instanced. On
  vdd18 the kit's p-well diode model drew microamperes in transient, most likely the same roundoff
  through its series resistance that the design failures note under "Phantom current, comparator
  overshoot and CI time".
- Each array body returns to vss through 1.7 kohm, because with the kit's well diodes an off body
  drifted by volts through larger resistors in simulation.

## Use

The project needs the sign-off command `signoff`, installed on this kind of machine, besides ngspice,
Icarus Verilog and Tcl. Its last line is the verdict, and only SIGNOFF PASS means signed off.

```
make lock      # the whole circuit at the typical corner, through signoff sim
make test      # the project's own tests, then signoff run on signoff/azutune.toml
```

`make codes`, `make trip` and `make kick` run the other benches at one corner (`CORNER=slow_cold`, for
example).
What is not met or not built yet is listed, with its reason, in `signoff/pending`.
