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

The figures come from the clean-clone run of `.ci/run` on commit 2eec993 (2026-12-21), with the stage
and the array simulated from their drawn layouts (Magic's extraction, capacitance only, fingers
merged) and the other blocks as schematics with junction areas, the kit's well diodes and estimated
wire loads. The sign-off tool labels these rows "on the schematic", and each run folder's
cells.spice shows the extracted stage and array. Each figure is the worst of its row over its
corners and supplies. The model rows come from the envelope model fitted to that extracted core at
each corner, and the logic and flow rows from the RTL and the OpenROAD flow. The whole table, as
the tool printed it, is in the datasheet (doc/datasheet.md). Every missed row is listed with its
reason in `signoff/pending`.

| Row | Limit | Figure (2eec993) | Status |
|---|---|---|---|
| locked power at 2.3 V, tt | 11.5 to 12.5 dBm | 11.86 dBm | met |
| locked power at 2.0, 2.3, 2.6 V | 11 to 13 dBm | 11.62 to 12.39 dBm | met |
| lock time | at most 9 clocks | 8.80 clocks (slow_cold, 2.0 V) | met |
| locks, holds, relocks at tt, 2.3 V | 1 | 1 | met |
| locks, holds, relocks, every corner | 1 | 1 | met |
| codes locked late (late_codes) | at most 0 | 0 | met |
| codes locked early (early_codes) | at most 0 | 0 | met |
| drain efficiency at 2.3 V, tt | at least 25 % | 49.4 % | met |
| supply power, both rails, 2.3 V, tt | at most 100 mW | 36.3 mW | met |
| drain efficiency, every corner (stretch) | at least 30 % | 43.2 % (slow_hot, 2.6 V) | met |
| idle with rf_en low | 1 | 1 | met |
| cascode drain peak at 2.6 V | at most 10.5 V | 9.96 V (fast_cold) | met |
| trip yield at slow_cold, 30 samples | at least 0.96 | 1 | met |
| model against transistors, locked power at tt | at most 0.5 dB | 0.34 dB (model) | met |
| burst replay, worst locked power against 12 dBm | at most 1 dB | 0.46 dB (model, slow_cold) | met |
| logic bench failures | 0 | 0 | met |
| unknown outputs after reset | 0 | 0 | met |
| flow routing and antenna violations | 0 | 0 | met |
| flow setup and hold slack, slow and fast | at least 0 ns | 0.028 and 0.202 ns | met |
| flow derate | at least 5 % | 5 % | met |
| second and third harmonic at the port | at most -30 dBc | -37.2 and -41.5 dBc | met |
| largest and smallest step between codes | 0 to 0.75 dB | 0.06 to 0.55 dB | met |
| step into the locking code at 2.3 V | at most 0.6 dB | 0.53 dB (slow_cold) | met |
| code 7 at slow_hot, 2.0 V | at least 11.95 dBm | 12.07 dBm | met |
| code 0 at fast_cold, 2.6 V | at most 11.65 dBm | 11.60 dBm | met |
| overshoot across the 3 to 4 carry | at most 0.1 dB | 0.0002 dB | met |
| settling from the logic's edge, every step | at most 14 ns | 13.9 ns (slow_hot, 2.6 V) | met |
| array device voltage | at most 1.8 V | 1.89 V (an on gate at the rail, fast_cold) | missed |
| array junction voltage | at most 1.8 V | 1.22 V (slow_hot, 2.6 V) | met |
| off array switch voltage | at most 1.2 V | 1.19 V (slow_cold, 2.6 V) | met |
| forward bias of the switches' own junctions | at most 0.3 V | 0.75 V (slow_cold, 2.6 V) | missed |
| array well junction voltage | -1.8 to 0 V | -0.13 V (slow_cold, 2.6 V) | met |
| trip shift, no mismatch | -0.3 to 0.3 dB | -0.13 to +0.21 dB | met |
| trip shift at tt and at slow_cold | -0.1 to 0.1 dB | -0.003 and +0.07 dB | met |
| comparator latch delay | at most 2 ns | 0.42 ns | met |
| comparator kick on det minus rep | at most 0.05 dB | 0.00004 dB | met |
| comparator gate node beyond a rail | at most 0.3 V | 0.16 V | met |
| operating point within the rails (lock, codes, trip, kick) | 1 | 1 | met |

The drawn blocks are signed off alone in the same run, and both also gave SIGNOFF PASS with
`--release` on commit 7b90c17:

| Block | Row | Limit | Figure | DRC, LVS | Area |
|---|---|---|---|---|---|
| class_e_stage | on-resistance, drain to vss, wiring resistance extracted | at most 9 ohm | 6.21 ohm (slow_cold) | clean, match | 11151 um^2 |
| tuning_array | series resistance at 915 MHz, every code | at most 1.48 ohm | 1.32 ohm (fast_cold, code 0) | clean, match | 60609 um^2 |

The stage's 9 ohm spends the stage's 3 mW loss budget in conduction at 2.3 V, and the array's 1.48
ohm is half of the 2 mW budget of the secondary and the array in the 25 ohm loop. All four planted
faults were caught in the same run: LVS caught the stage's layout fault, trip_shift_typical the
replica follower, the burst row the reference ladder (2.17 dB at tt) and logic_bench the counter.

The run took 21.5 minutes of wall time on 8 cores. A second clean-clone run on commit 971f30d, whose
changes after 2eec993 touch only the documents, the pending reasons, the model fit's table reader
and scripts outside CI, gave the same verdicts and worst figures in 42.8 minutes, with every run
about twice as long on the same decks (the kick runs 2.0 against 0.8 minutes), so the machine's load
sets these times as much as the design. Between the two runs the codes bench's single values moved a
little on unchanged decks (drain peaks by up to 0.04 V, harmonics near -60 dBc by up to 2 dB, and
settling values inside the limit), which we did not chase. A third clean-clone run on commit
249d3b6, after two refactors of the codes measure and the logic testbench, gave the same verdicts
in 25.3 minutes and about 136 minutes of run time with the faults. By the start and end times of the first run's runs,
`signoff run` on the whole circuit spent about 116 minutes in the rows (lock 71 in twelve runs of
7 to 13 minutes, trip 21 in 34 runs, codes 11, model 9, kick 3, flow 1.4) and about 10 more in the
faults, against 243 for the run of 4d2ac04, whose lock runs took 9 to 36 minutes each. We did not
isolate what made them cheaper. Early in this work, 200 ns slices of the lock deck at slow_hot took
about 1.6 times the Newton iterations that they took at tt, and removing the kit's p-well to deep
n-well diodes removed the difference (design failures, "Capture and code lines"). In this run the
slow_hot lock runs took 6.6 to 12.5 minutes, no more than the other corners.

The time step and tolerances were checked on the lock bench's tt, 2.3 V deck of commit 362bc07, the
design of this run (benches/tolerances.tcl, as `make tolerances` calls it, on a `signoff sim` lock
run). At the project's settings it read 11.863 dBm, 49.36 % drain efficiency and 36.25 mW. At ngspice's default tolerances it read 11.864
dBm, 51.62 % and 34.92 mW, and at half the time step (12.5 ps) with the project's tolerances 11.858
dBm, 51.40 % and 35.02 mW. The two refined runs agree within 0.23 points of efficiency and 0.1 mW,
so the converged figures at tt are about 51.5 % and 35 mW. The project's settings read the
efficiency about 2 points low and the supply power about 1.3 mW high, which errs on the safe side of
both rows, and the locked power moves by 0.005 dB at most.

The schematic of the drawn blocks is tuned for its layout. Simulated alone, without the 0.35 pF
that the stage's drawing adds on the drain and the 0.3 pF that the array's adds on its cold node, it
gives more power and a higher drain peak, so only the extracted figures above describe the design.

The crossings of the specification's ranges were run once outside CI (`make crossings`). Their
figures and findings are in the Crossings notes in doc/.

## Layout

Each drawn block is one Magic script in layout/ that places the kit's device generators. The
pictures are rendered from the GDS by `make pictures` (layout/picture.py) and committed.

| Block | Size | Picture |
|---|---|---|
| class_e_stage | 11151 um^2 | doc/class_e_stage.png |
| tuning_array | 60609 um^2 | doc/tuning_array.png |

![class_e_stage](doc/class_e_stage.png)

![tuning_array](doc/tuning_array.png)

- The stage has cascode rows above and below the two switch rows, with metal 3 stripes between
  them, guard-ring taps to vss beside the switch, a metal 4 vss plate over the switch, and the drain
  on 4 um metal 4 bars into a 6 um spine.
- The array's bits are built from one 12.8 um unit MIM, placed `D 2 1 2 0 2 1 2 D` with a dummy at
  each end, under eight fixed cells. Each switch pair is two rows in one p-well with its p-tap ring,
  inside its own deep n-well with an n-tap ring.

## Model, logic and faults

The envelope model (model/azutune_envelope.va, compiled by OpenVAF) holds no carrier. It turns each
code's array capacitance into the drain's load through the series-to-parallel conversion of the
secondary loop, gives the port power from the class-E relation R = 1.365·Vdd²/P, draws the drain
current from vstore, lags each code edge, and holds the detector against its replica with the
capture's reset. Its parameters are fitted, at the corner being run, from chain runs of the drawn core
at every code and at 2.0, 2.3 and 2.6 V (benches/model/fit.tcl, whose table the run's log prints).
The model bench then replays a burst with the RTL counter in d_cosim, vstore falling from 2.6 V to
2.0 V on a 1 uF store with a trigger every 3 us, and at tt it also runs the whole circuit on
transistors through one search. The fit is degenerate in its network parameters, which pending
lists as model-fit-physical.

The logic is rtl/power_control.sv. Its self-checking Icarus testbench (benches/logic) drives a
behavioural plant through random targets and supplies, restarts, held and short triggers, rf_en and
reset during searches, at the code-edge delays of three corners, and a separate reset test fails on any
unknown or floating output. flow/run.tcl takes it through the kit's stock OpenROAD flow on sky130hd
at the slow and fast corners with a 5 % derate, and the co-simulation delays the logic's outputs by
the flow's slow-corner 2.3 ns.

Four faults are planted, each a patch applied by the sign-off tool to a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| cascode gate bus without its via to the decoupling MIMs | tests/faults/cascode_gate_via.patch | LVS of class_e_stage |
| replica follower at the kit's minimum length | tests/faults/replica_follower_length.patch | trip_shift_typical |
| reference ladder's middle resistor drawn short | tests/faults/ladder_middle_length.patch | the model's burst row |
| counter stepping on the edge that locks | tests/faults/late_lock_step.patch | logic_bench |

The datasheet is doc/datasheet.md.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 915 MHz CMOS drive, 0 to vdd18, 50 % duty at the pin, idles low between bursts |
| rf_en | input | high during a burst; low holds the switch off, returns the code to 0 and clears locked |
| ant | output | 50 ohm antenna port |
| vstore | supply | storage capacitor, 2.0 to 2.6 V, decoupled at the macro's pin as the benches feed it (0.1 ohm, no series inductance) |
| vdd18 | supply | chip 1.8 V rail, +/-5 % |
| vss | ground | |
| clk | input | 50 MHz control clock |
| trigger | input | starts a power search on its rising edge; synchronous to clk, launched on a falling edge |
| rst_n | input | asynchronous reset, active low |
| vref | input | target reference, 1.64 V nominal; loads the pin with about 14 kohm |
| locked | output | the search has ended and the code is held |
| code[2:0] | output | array code, for observation |

rf_en and rst_n must be high, and RF running, for two clock periods before a trigger is launched,
and rf_en must stay high until locked rises. A trigger must be high at one counter edge at least (one
period, launched on a falling edge). A trigger while rf_en is low is ignored, and one that is still
high once rf_en has been synchronised is captured then.

## Normal operation

After rst_n the code is 0 (lowest power) and locked is low. The comparator precharges while clk is
low and strobes on each rising edge, and its latch holds `reached` until the next strobe. The
counter runs on clk delayed by six kit delay buffers (1.8 ns at fast_cold, 2.3 ns at tt, 3.2 ns at
slow_cold), so it reads a settled latch. From the trigger's rise the code lines sit at 0, locked is
low, and `clear` is high, which ties the detector's hold node to the replica's hold at the trip
level. The first delayed edge after the rise captures the trigger, starts a search at code 0 and
ends `clear`. The port so has 12 to 14 ns to fall from the previous code before the hold is
released, and the detector 16 to 18 ns to settle before the first strobe. On each later delayed edge
the counter locks if reached is high or the code is 7, and otherwise counts up. The logic's outputs
reach the code lines about 2.3 ns after the delayed edge at the slow corner (clock tree, clock to
output and the output gate, from the flow). Each bit turns off at once and turns on about 0.5 ns
later through two delay gates, so a carry never passes through a higher code, and a buf_8 drives
each line. A trigger during a search restarts it. Code 7 is judged by the eighth strobe after the
capture, so a lock comes about 8.8 clocks after a trigger launched on a falling edge.

The code is held until the next trigger, so a trigger must come about every 40 mV of vstore
droop or more often. The datasheet gives the reasons for this, for rf_in's 50 % duty and for the
decoupled vstore pin.

The stage is a parallel-circuit class-E. A 600 um thin-oxide switch sits under a 1200 um
thick-oxide cascode whose gate is on vdd18. The transformer's 15 nH primary is the feed. Its 6.8 nH
secondary (k = 0.7) drives the output filter from its hot end, and its cold end returns to vss
through the tuning array. The filter is a 90 degree T that presents 25 ohm to the secondary loop
for the 50 ohm port, with a second-harmonic trap in its shunt arm. The low loop resistance keeps the
array voltage near 2.2 to 2.4 V at the highest power. The array has a fixed 1.99 pF (the drawing adds about 0.3 pF
on the cold node) and bits of 0.34, 0.67 and 1.34 pF, each a MIM to a node that a stacked pair of nfet_01v8 switches to vss. Both
switches of a pair share one p-well in one deep n-well, biased at 0.4·vdd18, and each gate is
bootstrapped to its drain and source so that an off gate follows the RF midpoint.

## Departures from the plan

- The feed is 15 nH and the shunt MIMs give about 0.26 pF beside the 0.35 pF that the drawn stage
  adds on the drain, not 34 nH and 0.45 pF, because the series array reflects a shunt capacitance of
  about Q·G that the plan's network did not count.
- The output filter matches the port to 25 ohm, not 50 ohm, and the secondary is halved, so that the
  array holds about 0.7 of the voltage that a 50 ohm loop gives at the same series Q.
- The counter's delayed edge comes 1.8 to 3.2 ns after the strobe, not 3 to 5.5 ns, and the logic's
  outputs follow it by 2.3 ns (the flow's slow-corner figure, which the co-simulation takes), so that
  the code still changes early enough for a 14 ns settling at slow_cold.
- The detector holds about 1 pF and decays at about 18 mV/ns (its 18 uA sink, by design values),
  not at most 2 mV/ns. A 2 mV/ns follower could not settle within a clock, so the hold node is reset
  on every trigger and a two-section filter takes the ripple.
- The code lines return to 0 at the trigger's rise, and the detector's reset follows `clear` from
  that rise to the capture edge, not a 2 ns pulse from the rise of search that grounds it.
- rf_en enters power_control, which holds code 0 and ignores triggers while it is low.
- The detector's deep n-wells sit on their followers' sources, not on a bias, so the followers'
  p-well junctions are shorted and only the deep n-well to substrate junctions are instanced. On
  vdd18 the kit's p-well diode model drew microamperes in transient, most likely the same roundoff
  through its series resistance that the design failures note under "Phantom current, comparator
  overshoot and CI time".
- Each array body returns to vss through about 3.8 kohm, because with the kit's well diodes an off
  body drifted by volts through much larger resistors in simulation.
- The array's well junctions stand in an undrawn leaf, array_wells, on the drawn array's labelled
  body and well ports, because the kit's extraction gives them no device.
- Both drawn blocks are simulated from one merged extraction (layout/extract.tcl, `make pex`),
  capacitance only, with parallel fingers joined into one device. Finger by finger a codes run took
  about five times as long. The sign-off tool checks that this netlist matches the schematic.

## Use

The project needs the sign-off command `signoff`, installed on this kind of machine, besides ngspice,
Icarus Verilog, OpenVAF, OpenROAD with its flow scripts, Magic, Netgen, KLayout and Tcl. Its last line is the verdict, and only SIGNOFF PASS means signed off.

```
make lock      # the whole circuit at the typical corner, through signoff sim
make logic     # the logic's testbench and reset test
make flow      # the logic through the stock OpenROAD flow
make layout    # the drawn blocks' GDS from their Magic scripts, in build/gds
make test      # the project's own tests, then signoff run on each configuration in signoff/
```

`make burst` replays a burst on the envelope model at one corner and draws doc/burst.png, and
`make datasheet` fills the datasheet's table and curves from a whole signoff run. `make codes`,
`make trip` and `make kick` run the other benches at one corner (`CORNER=slow_cold`, for
example). `make crossings` runs the codes and kick benches at the crossings of the specification's
ranges, and `make tolerances` reruns the lock bench's tt, 2.3 V deck at ngspice's default
tolerances and at half the time step, both outside CI. `make pictures` renders doc/class_e_stage.png and doc/tuning_array.png
with KLayout's Python module.
What is not met or not built yet is listed, with its reason, in `signoff/pending`.
