# azutune datasheet

azutune is a 915 MHz class-E power amplifier macro on SKY130 for a wearable sensor patch. It drains
straight from the patch's storage capacitor (vstore) and holds 12 dBm into 50 ohm while that
capacitor droops from 2.6 V to 2.0 V. Instead of a regulator, a 3-bit series MIM array after the
output transformer retunes the load that the stage sees. On each trigger a power control loop steps
the array up from its lowest-power code until a peak detector and a comparator report that the port
has reached the target set by vref, and then holds that code.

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

The stage and the tuning array are the drawn core. The transformer is a lumped model with a Q of
15 outside it, and the other blocks are schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 915 MHz CMOS drive, 0 to vdd18, 50 % duty at the pin, idles low between bursts |
| rf_en | input | high during a burst; low holds the switch off, returns the code to 0 and clears locked |
| ant | output | 50 ohm antenna port |
| vstore | supply | storage capacitor, 2.0 to 2.6 V, decoupled at the macro's pin as the benches feed it (0.1 ohm, no series inductance) |
| vdd18 | supply | chip 1.8 V rail |
| vss | ground | |
| clk | input | 50 MHz control clock; the comparator strobes on its rising edge |
| trigger | input | starts a power search; synchronous to clk, launched on a falling edge, at least one period wide |
| rst_n | input | asynchronous reset, active low |
| vref | input | target reference, 1.64 V nominal; loads the pin with about 14 kohm |
| locked | output | the search has ended and the code is held |
| code[2:0] | output | array code, for observation |

A high phase of rf_in longer than half a period raises the first drain peak of a burst above the
cascode's 10.5 V at fast_cold and 2.6 V. So does series inductance in the vstore feed, such as a bond
wire, which also lowers the port power of each code. These come from scratch copies of the codes
deck at a 5 ps step with rf_en high before rf_in, on the extracted core with the circuits and layout
of commit 2eec993, outside CI; the codes bench's 25 ps step reads this first peak low.

A trigger is seen as a rise between two counter edges, and only once rf_en has passed the logic's
two-flop synchroniser. rf_en and rst_n must therefore be high for two clock periods before a
trigger that lasts one period. A trigger that is still high when rf_en has been synchronised is
captured then. A trigger while rf_en is low is ignored. rf_en must stay high until locked rises.

## Normal operation

From the trigger's rise the code lines sit at 0, locked is low, and the detector's hold is tied to
the replica's hold, which is the trip level. The first counter edge after the rise captures the
trigger and starts the search at code 0. The counter runs on clk delayed by six kit delay buffers
(1.8 ns at fast_cold, 3.2 ns at slow_cold), so it reads the comparator's settled latch. On each
later counter edge it locks if reached is high or the code is 7, and otherwise counts up. The port
therefore has 12 to 14 ns to fall from the previous code before the search starts. A code is judged
by the strobe after it changes, and code 7 by the eighth strobe after the capture, so a lock comes
at most about 8.8 clocks after a trigger. A trigger during a search restarts it.

The code is held until the next trigger, and a held code loses about 0.37 dB for each 0.1 V that
vstore droops (code 0 at tt on the extracted core, the port-power curve below), so a code locked at
the trip falls under 11 dBm after about 0.17 V of droop. To keep the locked power within 11 to
13 dBm, a trigger must come about every 40 mV of droop or more often. That is the cadence of the
burst replay below on the envelope model: a trigger every 3 us on a 1 uF store, 36 to 45 mV of droop
per trigger at tt (the model bench at tt in the clean-clone `.ci/run` of commit 3c702aa).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vstore | 2.0 | 2.3 | 2.6 | V |
| vdd18 | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 70 | C |
| clk | | 50 | | MHz |
| rf_in | | 915 | | MHz |
| rf_in duty at the pin | | 50 | | % |
| vstore source resistance at the pin, decoupled, no series inductance | | 0.1 | | ohm |
| vref | | 1.64 | | V |
| Load at ant | | 50 | | ohm |

## Absolute maximum ratings

| Parameter | Limit | Basis |
|---|---|---|
| vstore | 2.6 V | at 2.7 V the first turn-off of a burst takes the cascode drain above its 10.5 V at fast_cold |
| vdd18 | 1.89 V | the kit's 1.8 V devices, rail +5 % |
| Array device voltage | 1.8 V | the kit's 1.8 V devices |
| rf_in | high only while rf_en is high | a switch held on shorts vstore through the primary |

The vstore rating rests on the same scratch runs as the notes under the pin table. Nothing above
2.6 V is part of the specification or of CI.

## Specification

The table is the sign-off tool's own, from the clean-clone run of `.ci/run` on commit 2eec993. The
tool labels every simulated row "on the schematic", but in that run the stage and the array were
simulated from their extraction (the run folders' cells.spice name them as extracted by the
project), with the other blocks as schematics. The burst and model_agreement rows come from the
envelope model, fitted to that extracted core, and the logic and flow rows from the RTL and the
OpenROAD flow. The two missed rows are listed with their reasons in signoff/pending.

<!-- table: generated by doc/datasheet.tcl -->
The table below is generated by doc/datasheet.tcl from the spec/table.md that signoff left
for the clean-clone run of .ci/run on commit 2eec993. Do not edit it by hand.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| locked output power into 50 ohm at 2.3 V | at least 11.5, at most 12.5 | 11.863 | dBm | tt vdd=2.3 | 11.863 | 11.863 | met on the schematic |
| locked output power into 50 ohm at 2.0, 2.3 and 2.6 V | at least 11, at most 13 | 12.386 | dBm | slow_cold vdd=2.6 | 11.616 | 12.386 | met on the schematic |
| control clocks from trigger to lock | at most 9 | 8.8027 | clocks | slow_cold vdd=2.0 | 1.7485 | 8.8027 | met on the schematic |
| locks, holds its code, and relocks on a second trigger, at 2.3 V | at least 1 | 1 |  | tt vdd=2.3 | 1 | 1 | met on the schematic |
| locks, holds its code, and relocks on a second trigger, at 2.0, 2.3 and 2.6 V | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| drain efficiency, RF power into 50 ohm over DC power from the storage capacitor, at 2.3 V, locked | at least 25 | 49.358 | % | tt vdd=2.3 | 49.358 | 49.358 | met on the schematic |
| total supply power of both rails at 2.3 V, locked | at most 100 | 36.25 | mW | tt vdd=2.3 | 36.25 | 36.25 | met on the schematic |
| drain efficiency at the worst corner and supply | at least 30 | 43.182 | % | slow_hot vdd=2.6 | 43.182 | 54.748 | met on the schematic (stretch) |
| cascode drain peak on every code at 2.6 V, codes above the optimum load included | at most 10.5 | 9.9553 | V | fast_cold vdd=2.6 | 6.6053 | 9.9553 | met on the schematic |
| untrimmed trip point within 0.5 dB of its design value at 2.0 V, slow, -20 C: 29 of 30 samples | at least 0.96 | 1 |  | slow_cold, mean of 30 samples | 1 | 1 | met on the schematic |
| envelope model against transistors, locked power | at most 0.5 | 0.336 | dB | tt | 0.336 | 0.336 | met on the schematic |
| self-checking RTL bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations of the logic's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners | at least 0 | 0.027833 | ns | tt | 0.027833 | 0.027833 | met |
| worst hold slack at the slow and fast corners | at least 0 | 0.20215 | ns | tt | 0.20215 | 0.20215 | met |
| on-chip variation derate of the timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| second harmonic at the port, every code | at most -30 | -37.239 | dBc | slow_cold vdd=2.0 | -45.821 | -37.239 | met on the schematic |
| third harmonic at the port, every code | at most -30 | -41.548 | dBc | fast_cold vdd=2.0 | -70.718 | -41.548 | met on the schematic |
| largest power step between neighbouring codes | at most 0.75 | 0.54699 | dB | slow_cold vdd=2.0 | 0.47011 | 0.54699 | met on the schematic |
| smallest power step between neighbouring codes | at least 0 | 0.06093 | dB | slow_hot vdd=2.6 | 0.06093 | 0.18884 | met on the schematic |
| step into the first code at or above the design trip, at 2.3 V | at most 0.6 | 0.53208 | dB | slow_cold vdd=2.3 | 0.33529 | 0.53208 | met on the schematic |
| code 7 at least the trip plus 0.3 dB at 2.0 V, slow and hot | at least 11.95 | 12.071 | dBm | slow_hot vdd=2.0 | 12.071 | 12.071 | met on the schematic |
| code 0 at most the trip at 2.6 V, fast and cold | at most 11.65 | 11.598 | dBm | fast_cold vdd=2.6 | 11.598 | 11.598 | met on the schematic |
| port envelope over its settled value across the 3 to 4 carry | at most 0.1 | 0.00020352 | dB | fast_cold vdd=2.0 | 0 | 0.00020352 | met on the schematic |
| peak voltage across any array device terminal pair or junction, every code | at most 1.8 | 1.8937 | V | fast_cold vdd=2.6 | 1.0207 | 1.8937 | missed on the schematic |
| peak voltage across any junction of the array (switch drain, source and body junctions, both well junctions), every code | at most 1.8 | 1.2194 | V | slow_hot vdd=2.6 | 0.62634 | 1.2194 | met on the schematic |
| peak drain-source voltage of any off array switch, every code | at most 1.2 | 1.1923 | V | slow_cold vdd=2.6 | 0 | 1.1923 | met on the schematic |
| largest forward voltage of any array switch's drain or source junction to its p-well, every code | at most 0.3 | 0.74602 | V | slow_cold vdd=2.6 | 0.0068085 | 0.74602 | missed on the schematic |
| code edge to the port envelope within 0.1 dB of the new code's settled power, every code change | at most 14 | 13.934 | ns | slow_hot vdd=2.6 | 3.5519 | 13.934 | met on the schematic |
| array gates, bodies, wells, pair nodes and bias hubs start the transient within the rails | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| largest forward voltage of any array p-well to deep n-well or deep n-well to substrate junction, every code | at least -1.8, at most 0 | -0.13405 | V | slow_cold vdd=2.6 | -0.6793 | -0.13405 | met on the schematic |
| trip point against its design value, no mismatch | at least -0.3, at most 0.3 | 0.21325 | dB | fast_cold vdd=2.0 | -0.1336 | 0.21325 | met on the schematic |
| trip point against its design value at slow_cold, no mismatch | at least -0.1, at most 0.1 | 0.067172 | dB | slow_cold vdd=2.0 | 0.067172 | 0.067172 | met on the schematic |
| trip point against its design value at tt, no mismatch | at least -0.1, at most 0.1 | -0.0032337 | dB | tt vdd=2.0 | -0.0032337 | -0.0032337 | met on the schematic |
| strobe edge to reached valid, largest over the ramp | at most 2 | 0.42238 | ns | slow_hot vdd=2.0 | 0.21686 | 0.42238 | met on the schematic |
| comparator kick left on det minus rep just before the strobes around the trip, in port power | at most 0.05 | 4.0149e-05 | dB | fast_cold vdd=2.0 | 4.8236e-06 | 4.0149e-05 | met on the schematic |
| largest excursion beyond either rail of any comparator node that drives a gate, over the run, well short of a drain junction's forward voltage | at most 0.3 | 0.15956 | V | slow_cold vdd=2.0 | 0.13184 | 0.15956 | met on the schematic |
| the kick bench starts with every node fed only through res_xhigh_po, a gate or a junction within the rails | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| the trip bench starts with every node fed only through res_xhigh_po, a gate or a junction within the rails | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| codes between the first one whose port power before its strobe is at least the trip plus 0.3 dB and the locked one, every search | at most 0 | 0 |  | tt vdd=2.0 | 0 | 0 | met on the schematic |
| searches that lock a code under 7 whose port power before its strobe is under the trip less 0.3 dB | at most 0 | 0 |  | tt vdd=2.0 | 0 | 0 | met on the schematic |
| with rf_en low the code stays 0, nothing locks, and a trigger is ignored | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| the lock bench starts with every node fed only through res_xhigh_po, a gate or a junction within the rails | at least 1 | 1 |  | tt vdd=2.0 | 1 | 1 | met on the schematic |
| worst locked power against 12 dBm over a burst replay, 2.6 V down to 2.0 V, envelope model | at most 1 | 0.4639 | dB | slow_cold | 0.2947 | 0.4639 | met on the schematic |
<!-- end of table -->

## Curves

Each curve names its run and says where its figures come from. The extracted figures come from the
stage and the array as drawn (Magic's extraction, capacitance only), with the other blocks as
schematics.

![Port power against vstore for each code](port_power.png)

Port power against vstore for each code at tt, from the codes bench at 2.0, 2.3 and 2.6 V, extracted
core. From the clean-clone run of `.ci/run` on commit 2eec993.

![Locked power over a replayed burst](burst.png)

Locked power and code over a burst replayed on the envelope model at tt, vstore falling from 2.6 V
to 2.0 V with a trigger every 3 us (`make burst` at tt on commit 02e9071). The model is fitted to the
extracted core at the same corner. At 2.3 V the transistors locked at 11.86 dBm and the model at
12.19 dBm, one code higher (the model bench at tt).

![Locked power over the burst, model and transistors](burst_locks.png)

Locked power after each trigger of the same replay against vstore at the trigger (envelope model,
tt), with the transistors' locked power from the lock bench at tt and 2.0, 2.3 and 2.6 V (extracted
core), both from the clean-clone run of `.ci/run` on commit 2eec993.

The efficiency and supply power in the table come from the project's time step (25 ps) and
tolerances. On the lock bench's tt, 2.3 V deck of the same design, ngspice's default tolerances read
51.62 % and 34.92 mW, and half the time step read 51.40 % and 35.02 mW, against 49.36 % and
36.25 mW at the project's settings (benches/tolerances.tcl on a `signoff sim` lock run of commit 362bc07). The converged figures at tt
are therefore about 51.5 % and 35 mW, and the table's figures are about 2 points and 1.3 mW on the
safe side.

![Drain efficiency against vstore](efficiency.png)

Drain efficiency, locked, at each corner and supply, from the lock bench, extracted core.
From the clean-clone run of `.ci/run` on commit 2eec993.

![Drain and port at 2.6 V](drain_wave.png)

Cascode drain and port at code 0, fast_cold and 2.6 V, near the start of a burst, from a scratch copy
of the codes deck, extracted core. From the clean-clone run of `.ci/run` on commit 2eec993.

![Trip error of 30 mismatch samples](trip_samples.png)

Trip point against its design value for the 30 mismatch samples at slow_cold and 2.0 V, from the trip
bench, extracted core. From the clean-clone run of `.ci/run` on commit 2eec993.

![class_e_stage layout](class_e_stage.png)

![tuning_array layout](tuning_array.png)

The drawn core, rendered from the GDS by `make pictures`.
