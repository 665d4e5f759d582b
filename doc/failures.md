# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures come from single-corner simulations on the schematic, made with `signoff sim` or with scratch decks outside the repository while designing, at tt unless an entry names another corner, or from the clean-clone run of `.ci/run` that an entry names (commit 3e914ed, f27e4f6 or 7b53bc5). Some entries in the last section use `signoff sim` runs of all 30 mismatch samples at slow_cold.

## Output network

- **Low power and 45 % efficiency with the planned 34 nH feed.** The series array reflects a shunt capacitance of about Q·G to the drain, more than the class-E shunt susceptance (0.685·G) once the series Q passes 0.7. The drain resonance came too early and the switch turned on at about 3 V. Fix: the feed was cut to 15 nH and the shunt MIM to 0.5 pF, chosen by sweeping feed, coupling and shunt capacitance against power, steps and efficiency at 2.0, 2.3 and 2.6 V.
- **Switch and cascode dissipated 37 % of the DC power at 2.0 V.** A 300 um switch under a 600 um cascode gave about 10 ohm at a 1.8 V cascode gate, and the class-E switch current at 2.0 V is large. Fix: 600 um switch and 1200 um cascode, which brought 2.0 V, code 7 from 11.9 to 12.8 dBm.
- **Second harmonic at the port at -9 to -19 dBc.** The plain T low-pass (50 ohm arms) leaves about j70 ohm at 2f0 at its input, far from the open that class-E wants. A T with larger arms met -30 dBc only at 1 dB of loss. Fix: the shunt arm is a series trap resonant at 2f0 (2.9 nH with 2.6 pF), which gives -44 to -55 dBc and raised the efficiency.
- **Steps of up to 1.0 dB at the low codes.** With little leakage in series with the array, the array reactance changes fastest at the small codes. Fix: coupling k = 0.7, whose secondary leakage (about 7 nH) sits in series with the array and evens out the steps to at most 0.74 dB over the corner endpoints.

## Simulation

- **Singular matrix at the middle plate of the stacked drain MIMs.** The node had no DC path. Fix: about 200 kohm of res_xhigh_po to vss.
- **"could not find a valid modelname" for the cascode.** The thick-oxide model bins stop at 1000 um of total width. Fix: four 300 um instances.
- **Comparisons in ngspice control expressions were taken as file redirections.** `>` and `<` in a `let` redirect output. Fix: the measure files use `gt`, `lt`, `ge`, `le` and `ne`.
- **The trip measure missed the comparator's first report.** It looked for reached rising after 100 ns, while the detector reaches the target within about 50 ns. Fix: the search starts at the second strobe (11 ns).

## Power control loop

- **A retrigger after the store recharged locked at code 0, 1.5 dB low.** The detector's hold node stayed above the new port level at the code-0 strobe. Its reset only doubled the hold node's sink. Its gate taps also sat on a 7 kohm-unit ladder with 3.3 pF tap capacitors, a time constant near 100 ns, while the detector gate rectifies part of the port swing into its tap. A stiffer ladder alone (0.7 kohm units, 0.2 pF taps) still locked at code 0. Fix: both, with a reset that grounds the hold node for the one-shot's 5.6 ns, after which the retrigger no longer locked at code 0.
- **A larger ripple filter to swamp comparator kickback slowed every upward step.** The comparator kicks det and rep by about 0.2 V at each precharge. Filter capacitors of 1 pF cut the kick to 20 mV but put 1.25 pF behind the follower, which then took over 40 ns to follow a one-code step. Fix: the original 35 kohm and 18 fF sections were kept, and the kick is common to det and rep.
- **The loop locks higher than the slow-ramp trip.** At 2.3 V and tt the loop passed codes whose settled power is 0.3 to 0.6 dB above the trip that the trip bench measures with a slow ramp. Two parts were found. The array's gate resistors (133, 66 and 33 kohm) settle the array in 19 to 61 ns, not in the 3 ns of the loop budget, so at the strobe the port has not reached the new code's power. The detector also reads low for a few strobes after its reset grounds the hold node. Gate resistors of 13, 6.6 and 3 kohm were tried and withdrawn, because the off gates no longer follow the RF: an off pair then held 2.5 V (3.7 V at ff) with 2.6 to 3.4 V gate to drain, and the array lost 0.3 to 0.7 dB in its bias resistors. Lowering vref by 0.05 V did not move the lock to code 3, so vref stays at 1.64 V, set by the trip bench. Not fixed: both the settling and the detector's dynamic error are listed as pending.
- **The restart case did not fire.** The bench launched the restart on the first report of reached during the third search, but the report latched from the second search's hold was still high for 10 ns after the capture, so the restart merged with the scheduled trigger. Fix: reports before the first strobe of the third search are ignored.

## Simulation and tools

- **The lock bench stops at its initial timepoint at fast_cold.** All three fast_cold runs end with a timestep too small at the first point. The codes and trip benches at fast_cold and the lock bench at the other corners run. Removing the bench's restart latch did not help, nor did the default tolerance or trapezoidal integration. Not fixed yet.
- **The trip bench never crosses the trip at slow_cold.** At code 6 the port stays above the target over the whole vstore ramp (2.15 to 1.85 V), so every sample prints 99. Not fixed yet: the fixed code or the ramp must move.
- **d_cosim could not find the RTL build from a listed cell.** The sign-off tool replaces `$ROOT` in benches and the files they include, not in a listed cell's netlist, and ngspice lowercased the path. Fix: power_control is included by the top level and not listed as a cell.
- **Time reversal errors from the co-simulation shim.** ngspice rejected steps a few ps back after Icarus had advanced at 1 ps precision, and each rejection printed an error that voids the run. Fix: the RTL's precision is 100 ps, larger than any rejected step seen.
- **The idle check read 0.8 V on a pin held at 0 V.** The figure `locked` is assigned in the measure, which replaced the node vector of the same name. Fix: the idle check runs before the figure is assigned, and reads each pin's margin below the rail, because a level of exactly 0 V is also what ngspice gives for a window outside the run.
- **The kit's deep n-well diodes stop the array transient.** With the parasitic pw2dn and ps2dn models on the array's bodies and wells, ngspice stopped at the burst start with a timestep too small at a body node. Not fixed: the diodes are left out and listed as pending.
- **Whole-circuit runs took over 15 minutes.** The time per iteration was set by the wrapper's standard cells (230 transistors) and by the poly resistors, each about as costly as a transistor (replacing the detector's with ideal resistors halved a run). The detector's ladder alone had twenty. Fix: input cells only where an analog block drives the logic, two delay cells and an and2_4 per code line, the ladder drawn as three resistors, and a relative tolerance of 3e-3 (0.01 dB on port power).

## Loop timing and whole-circuit runs

- **The kit's dlygate4sd3 is faster at ss than at tt.** Four in a row took 1.51 ns at tt and 1.02 ns at slow_cold, so a clock delay built from them would shrink where the code needs it least. Fix: the counter clock runs through eight clkdlybuf4s50 cells, 2.4 ns at fast_cold, 3.1 ns at tt and 4.2 ns at slow_cold (power_control alone, `signoff sim` at each corner).
- **The lock bench stopped at 37 ns at tt (2.0 and 2.3 V) and at 614 ns at 2.6 V,** with a timestep too small at the branch of the code DAC, once the array and the detector carried their well diodes. The kit's p-well and deep n-well diodes have about 2.5e-12 ohm of series resistance (rs of 9e-10 over an area in um^2), so their currents converge only in coarse steps, and the first 160 ns of the lock bench took 142k Newton iterations where the first cut took 71k. Fix: abstol 1e-10, vntol 1e-5 and chgtol 1e-13, and `set xtrtol=7`, which undoes the XSPICE default of trtol = 1 for the whole circuit. The same 160 ns then took 63k iterations and 141 s, against 149 s for the first cut.
- **Scratch decks run without the sign-off start-up file ignored the kit's scale option.** Without `set ngbehavior=hsa` every device was read in metres, and timing and convergence differed from the sign-off runs. Fix: scratch runs point SPICE_USERINIT_DIR at the start-up file that `signoff sim` writes.

## Array at the grounded end

- **A body stopped the transient at 101 ns.** Through a 442k well resistor a body's rectified shift pulled its deep n-well to within 0.1 V of forward bias. Fix: each deep n-well hangs on 40k from a hub at 0.4 vdd18.
- **Runs stopped at 21.6 ns on a code source branch once both well diodes were in.** The kit diodes' series resistance of about 2.5e-12 ohm leaves the roundoff on whatever source branch is nearest. Fix: every bench grounds the circuit on node 0 itself, with no 0 V source.
- **Off bodies ran away.** With pw2dn present an off body reached -2.4 V through 500k at slow_cold (the transient then stopped) and -1.6 V through 10k at slow_hot. An operating point of the two well diodes alone reads the source current in steps of 2.4e-4 A, so ngspice cannot resolve the body current. Fix: bodies on 1.7k to vss, which bounds the error to about 0.2 V at about 0.1 mW of RF loss a pair.
- **First retunes of the array.** A 0.30 pF unit with a 2.34 pF fixed part gave 11.92 dBm at code 7 (tt, 2.0 V) and 11.68 dBm at code 0 (tt, 2.6 V), too narrow. A 0.42 pF unit with 2.0 pF gave a 0.75 dB step. Fix: a fit of power against capacitance from both, which gave the 0.336 pF unit and the 2.2 pF fixed part.
- **Measure bugs caught by the known-answer tests.** A local vector named `drain` hid v(drain), so the drain peak read 0.03 V. `$bit` expanded empty in nested control blocks. The bit 2 edge crossed half rail 4.3 ns after its code edge at slow_hot, outside a 4 ns window. Fix: renamed locals, a numeric bit index and a 10 ns window.
- **Not fixed.** The step into the locking code is 0.63 dB at slow_cold and 2.3 V. The upper off switch takes about 60 % of the pair voltage (1.40 V at slow_hot, 2.6 V, in the clean-clone run of f27e4f6). Bit 2's gate reaches 63 % only 6.3 ns after its line rises, because the code line itself is slow behind its driver.

## Detector and comparator

- **Preamplifier without cascodes.** The strobe pulled its outputs from 1.52 to 0.86 V, and det moved about 20 mV through the input pair's gate-drain capacitance. Fix: cascodes with their gates on vdd18.
- **The detector's p-well diode drew microamperes in transient.** With the deep n-wells on vdd18 the kit's pw2dn model drew 0.9 uA (3.8 uA at slow_hot) of DC current under carrier ripple, though its operating point shows 1 pA, and det moved by about 55 mV. Fix: each deep n-well is tied to its own p-well, the follower's source.
- **Hold node ran to the rail at slow_cold** when the sinks were cut to 0.74 uA, for the same reason. Fix as above.
- **Trip spread of 0.47 dB between corners with 205 fF holds.** The follower coupled about 45 mV of carrier ripple onto the hold node. Fix: 1 pF holds and a wider reset switch, which brought the spread to 0.17 dB in detector-only runs.
- **Doubling the bias current** brought tt and slow_cold together but pushed slow_hot and fast_cold 0.36 dB apart. Rejected.
- **The trip bench's first ramps started above the trip** at slow_cold and slow_hot, so the first strobe already reported reached. Fix: a ramp start per corner. A `.param` cannot read the temperature, so the start is a B source of vdd18 and `temper`.
- **Four of 30 mismatch samples at slow_cold never crossed the trip** within the bench's 1.1 dB ramp, which the samples' spread exceeds. The reading also sat up to one strobe step (0.05 dB) above the trip. Fix, in part: a 2 dB ramp at slow_cold, and the trip read midway, in dB, between the last strobe below it and the first above. In the next 30 samples 28 crossed and 2 already reported reached at the first strobe, one of them throughout.
- **The preamplifier's outputs are kicked above the rail.** In the lock bench's first 160 ns at tt and 2.3 V (a scratch run of f27e4f6) pre_n reached 3.18 V and pre_p 2.77 V when clk fell, so the StrongARM's input gates and the cascodes' drains see more than 1.8 V. The likely path is the input pair's gate-drain capacitance, through which the precharge pulls both nodes up behind their 30 kohm loads. That path is not yet confirmed, and the fault is listed as pending.
- **Not fixed.** The trip shift at fast_cold was +0.48 dB on the first cut's chain. In 30 scratch mismatch samples at slow_cold (seeds 101 to 130) the trip spread with a sigma of about 0.30 dB, 20 were within 0.5 dB, 5 never reached the trip within the ramp, and 2 started from a false operating point with the hold node at 2.06 V. The spread sits on det (about 23 mV between samples) and none of the matched pairs checked explains it.

## Phantom current, comparator overshoot and CI time

- **Two of 30 mismatch samples at slow_cold reported reached from the first strobe, and the others spread with a sigma of 0.34 dB** (clean-clone run of f27e4f6). In sample 1 the operating point held the detector's hold node at 1.41 V with its follower off, while the sink drew 4.3 uA from it: the currents at the node did not add to zero. The cause is the p-well to deep n-well diode under each follower, whose two terminals are both on the follower's source. The kit's pw2dn model puts its series resistance (rs of 9e-10 over the area in um^2, 2.5e-11 ohm here) on the anode, and through so small a resistance ngspice resolves the current only to the roundoff of the node voltage over it, microamperes. Fix: the shorted junction, which has no voltage, current or charge, is not instanced. The deep n-well to substrate diode stays: ps2dn puts its series resistance on the substrate side, which is ground. In scratch reruns of the CI run's trip decks with only that change, samples 1 and 30 crossed at -0.06 and -0.03 dB, the eight others tried (the worst of that run) read -0.06 to +0.04 dB, and the trip shift went from +0.39 to +0.15 dB at fast_cold and from +0.28 to -0.19 dB at slow_hot. The entries above that blame the pw2dn model for microamperes under carrier ripple, and the hold node that ran to the rail at slow_cold, were probably the same effect. The array's bodies, which carry pw2dn anodes too, keep their 1.7 kohm returns.
- **The preamplifier's outputs were kicked to 3.0 V.** In a scratch run of the kick bench at tt the StrongARM's tail rose from 0 to about 1.7 V at each precharge and bootstrapped its input gates, pre_p and pre_n, from 1.5 to 2.9 and 3.0 V through their gate capacitance, on 63 kohm loads. Fix: about 170 fF on each preamplifier output and loads of a quarter of the value at four times the current; the same scratch run then read at most 1.86 V on pre_n. The kick bench prints the largest excursion of any comparator gate node beyond the rails. The loads keep the old area, 1.41 um wide. Over the 30 slow_cold samples of the trip bench (`signoff sim`) the trip spread with a sigma of 0.099 dB (-0.28 to +0.16 dB) with these loads, 0.094 dB with loads 0.69 um wide, and 0.081 dB with the old preamplifier, so the spread is mostly the detector's. A changed netlist changes the mismatch that a numbered sample draws (ngspice draws it instance by instance, and samples of the two preamplifiers whose detectors come first read alike), so samples of different netlists are not compared one by one.
- **The trip bench took about 4.5 minutes a run** in the clean-clone run of f27e4f6, 34 runs of it. Scratch runs of its tt deck with `rusage` put 85 of 207 s on the second detector and comparator that only the kick figure needs, and 48 s of the rest on the three buf_8 cells that hold the static code (66 transistors evaluated at every step). Fix: the kick figure has its own short bench at the four corners, the trip bench drives its static code lines from sources behind 1 kohm, and its ramp spans 0.8 dB in 320 ns at every corner (the mismatch samples now spread far less than that). A run of the trip bench then took about 60 s. The lock bench ends at 1060 ns rather than 1140 ns: its searches start 40 and 60 ns earlier, rf_en falls at 960 ns, and the idle check watches 50 ns after its trigger. A first cut that let rf_en fall at 890 ns cut off the third search at tt and 2.0 V, where the restart comes late and the relock needs a second full search. The clean-clone runs of 7b53bc5 and 8b8d8b7 spent about 210 and 174 CPU minutes in `signoff run` (lock 148 and 127, trip 39 and 29, kick 6 and 5, codes 17 and 13), against 330 for f27e4f6 and 220 for the first cut.
- **A shared operating-point check read no nodes in the known-answer tests.** The check moved from the four measure files into one included file, which looped over a node list held in a variable, and every false-operating-point case then read op_ok = 1. In a file that a deck includes, ngspice takes a `$` after a space as the start of a comment, so `foreach node $op_nodes` lost its list (this is probably also why `$bit` read empty in the codes measure earlier). The sign-off tool writes the measures into its decks and was not affected. Fix: each measure file keeps its node list in its own `foreach` and includes the one-node check inside the loop, which names nodes only inside parentheses or quotes; the test runner also sets ROOT for ngspice, which reads the nested includes itself. The shared check fails a NaN start in all four benches, where the lock, trip and kick copies had passed one.

## Detector recovery

Figures in this section are from `signoff sim` on the schematic, and from a scratch bench outside
the repository that replays a port recorded from the real chain into the detector and comparator.

- **The loop locked one code late at full charge.** After a capture the hold was grounded for 5.6 ns and came back near its level only about 30 ns later, so det was still rising at the first strobes. At tt and 2.6 V the port sat at 12.15 dBm at the code-1 strobe, 0.5 dB above the trip, and the loop locked code 2 at 12.65 dBm. Later, with the drawn array, the same detector locked two codes late at slow_hot and 2.6 V, at 13.04 dBm, over the power limit. Three attempts followed.
- **Attempt 1: reset to just below the replica.** The pulse pulled the hold 15 to 25 mV below the replica's level, and the ripple filter went from 35 to 14 kohm. late_codes read 0 at tt and slow_hot, but a restart from a steady port read code 0 low at slow_hot and 2.6 V, so the relock landed on code 1 and `locked` read 0. The hold had 8.4 ns to climb about 35 mV with a time constant near 7 ns, and the filter and the preamplifier added about 5 ns more.
- **Attempt 2: reset to the replica's hold, three times the sink current.** The restart case read right, but at slow_hot and 2.3 V a capture from code 5 locked code 0 at 10.87 dBm. For about 8 ns after the code edge the port stays 0.3 to 0.8 dB above its settled level, the pulse ended before it fell, and the hold (about 5 ns, in moderate inversion) and the preamplifier (about 3.3 ns) carried the old level into the first strobe.
- **Attempt 3, kept.** Attempt 2 with the one-shot lengthened to about 8.5 ns (10 ns at slow_hot), so that the pulse ends after the port has fallen, and the ladder retrimmed by 0.06 dB. Both cases then read right at the first strobe, and late_codes read 0 at tt and slow_hot (all three supplies). The window for the pulse's end is narrow: at slow_hot and 2.3 V an end 2 ns earlier or 2 ns later than now read wrongly in the scratch bench.
- **Attempt 3 misses at slow_cold and 2.3 V on the drawn core.** In the clean-clone run of 4d2ac04 the second search, a capture from code 5 after the recharge, locked code 0 at 11.44 dBm, below the trip, and the restart then relocked code 1 at 11.95 dBm, so `locked_all` read 0 there. The attempt was tried on the scratch bench and the lock bench at slow_hot and tt only. The likely cause is the one of attempt 2, a pulse that ends before the port has fallen, but it was not confirmed. Not fixed: listed with its figure.
- **The lock bench's restart could not be captured when code 0 reads reached at its first strobe.** The counter takes a trigger only as a rise between two of its edges, and the third search's own trigger is still high at its capture edge, so a restart that rose before the next edge was lost and the search locked without it. Fix: the restart fires after 605 ns on reached while either search or locked is high, so that case becomes a retrigger from the locked code.

## Drawn core

Figures in this section come from `signoff sim` and `signoff run` on the drawn blocks (their extraction, capacitance only) unless an entry says schematic.

- **Magic extracts every finger as its own transistor,** 440 in the stage and 678 switch fingers in the array. A codes run at tt took about five times the schematic's time on the stage's extraction (404 against about 84 s at 2.3 V), and over 5.7 times on the array's, where a run at 2.0 V had not finished after 525 CPU seconds. Fewer, wider stage fingers could not get under 1.5 times without raising the switch's gate resistance. Fix: layout/extract.tcl writes the same C-only extraction with `ext2spice merge aggressive`, which joins parallel fingers into one device with m, and both configurations simulate it through the sign-off tool's `extracted` key, which checks that it matches the schematic. On the stage the merged and per-finger netlists differed by at most 0.007 dB in power and 0.025 V in drain peak (tt at 2.3 V, fast_cold at 2.0 V).
- **Magic's merged extraction of the unflattened stage lost the cascode and the resistors.** Fix: the extraction script flattens the cell first.
- **The first stage drawing added about 1.9 ohm of wiring** to the on-resistance (6.8 ohm with resistance extracted against 4.8 ohm with capacitance only). Most of it was the vss path through a narrow bar and cascode fingers that reached past the narrower switch rows. Fix: a metal 4 vss plate over the switch, and 3 um switch fingers (100 a half) so that switch and cascode rows are equally long. About 1.3 ohm of wiring remains, half of it in diffusion contacts.
- **The drawn stage adds about 0.35 pF on the drain,** 0.20 pF of it drain to source in the cascode fingers. With the 22 um shunt MIMs the extracted stage gave 0.24 to 0.29 dB less power and a 0.45 to 0.91 V lower drain peak at tt. Fix: 16 um shunt MIMs. The extracted stage then came within 0.04 dB and 0.1 V of the schematic at tt. The schematic alone now gives about 0.35 dB more power and an 11.49 V drain peak at fast_cold and 2.6 V, so it is only meaningful with its layout.
- **The drawn array adds about 0.3 pF to every code,** on the bottom plates and the cold node. It raised code 0 by about 1 dB and code 7 by about 0.2 dB. Fix: the fixed part went from 2.2 to 1.99 pF, which also shrank the largest step from 0.75 to 0.56 dB at slow_cold and 2.0 V and brought the step into the locking code at slow_cold and 2.3 V from 0.63 to 0.55 dB.
- **The port rang 0.14 dB over code 4 across the 3 to 4 carry** at fast_cold and 2.0 V on the extracted array, and 0.113 dB with only the stage drawn. Fix: the gate resistors of bits 0 and 1 were raised 1.5 times (about 5.0 and 2.6 kohm), which gave 0.057 dB on the extracted array.
- **An off upper switch held 1.31 V.** Fix: the drain-to-middle MIMs of each pair were doubled, which brought it to 1.16 V at slow_cold and 2.6 V.
- **The kit's generators drew at the origin and broke resistors under `units microns`.** Fix: the array script draws under `units internal` and runs each device's check procedure first.
- **Body and wells shorted to vss.** Metal 2 straps crossed via stacks of other spines, and the sign-off tool reported the ports vss and bit0_body shorted. Fix: the spines were reordered.
- **Magic DRC errors in the array.** A via4 landing over a MIM top plate overlapped the cell's own contact, stacked vias had too little metal enclosure, and tap contacts too little local interconnect and metal 1. Fix: the landing moved off the capacitor, 0.1 um more metal around stacked vias, and wider tap metal.
- **The extracted array started its transient with drain_bias at 2.7e15 V** at tt ("timestep too small ... trouble with node vdd18"), the false operating point of res_xhigh_po. The extracted netlist carries no `.nodeset`. Fix: the array's nodesets sit in circuits/array_nodeset.inc, included beside each array instance.
- **The kit's extraction has p-well over deep n-well and deep n-well to substrate as linear area capacitance** (120 aF/um^2 each) and no junction device. Fix: the junction diodes stand in the undrawn leaf array_wells on the drawn block's body and well ports. pw2dn keeps its perimeter and 69 % of its area (the kit's 0.38 fF/um^2 less the extraction's 0.12), and ps2dn keeps its perimeter and a token 1 um^2, because its kit bottom (0.08 fF/um^2) is below the extraction's linear figure. Both still conduct forward and carry nonlinear charge.
- **xhigh_po shorter than the kit draws.** The 1.7 kohm body resistors were 0.26 um long, and the kit draws xhigh_po no shorter than 0.5 um. Fix: 0.69 um wide at 0.58 um long (about 2.08 kohm), and the same for the 3 kohm hub resistor. The body resistors were later doubled in length (next entry).
- **The array lost too much in its off pairs.** Its own row (series resistance at 915 MHz, every code, at most 1.48 ohm) read 1.77 ohm at code 0 at tt and 2.17 ohm at fast_cold on the drawn array. Bit 2's upper gate resistor (0.92 kohm) sat near the loss peak of its 280 fF bootstraps (about 620 ohm at 915 MHz), and the 2.1 kohm bodies took about a quarter of the rest. Attempts, each on the extracted array: bit 2's gate resistors alone at 2.4 to 12 times (fast_cold code 0 at 1.92 to 1.43 ohm, but slow_cold settling 10.7 to 18.3 ns against 14 ns); every gate resistor at two or three times (1.69 or 1.43 ohm, settling 11.7 or 15.0 ns); every gate and the bodies doubled (1.39 ohm, but the off switch at 1.207 V and the carry overshoot at 0.155 dB); upper gates only with the bodies doubled (1.33 ohm, off switch 1.2003 V). Fix: the upper gates at two to three times the lower ones (about 10, 5.0 and 2.7 kohm), bodies at about 3.8 kohm, and bit 2's drain to middle MIM trimmed from 16.4 to 15.6 um. Code 0 then reads 1.07 ohm at tt and 1.32 ohm at fast_cold, with settling at most 12.3 ns (slow_cold) and the off switch at 1.19 V.

## Crossings and tolerances

- **The kick bench read no kick at the crossings.** Its ramp start is picked per corner from vdd18 and the temperature, which at the crossings puts the port above the trip from the first strobe, so kick_error prints its no-crossing value. Not fixed: the comparator's overshoot and operating point were read there, and the case is listed.
- **The default-tolerance rerun lost its reference run.** benches/tolerances.tcl changed into the copied run's folder and then opened the reference log by a relative path. Fix: the script makes the simulation folder absolute first. The figures of that run were read from the two logs by hand.

## Capture and code lines

Figures in this section come from `signoff sim` runs on the drawn core at the commit that made each
fix, and from scratch decks outside the repository that the entries name.

- **An early lock after a capture from a high code at slow_cold (`locked_all` 0 in the clean-clone run of 4d2ac04).** A fixed RC pulse from the capture edge tied the hold to the trip level for 8.5 to 10 ns. At slow_cold bit 2 turned off only 2.8 ns after the capture edge, so the pulse ended with the port still about 1 dB above code 0, and code 0 read reached at its strobe (11.44 dBm). A longer pulse would have left the detector too little time before the strobe at slow_hot. Fix: the code lines return to 0 at the trigger's rise, half a period before the capture edge, and the detector's reset follows `clear` until that edge. In the lock bench at slow_cold and 2.3 V the three searches then locked codes 5, 1 and 3 with `locked` 1 and `early_codes` 0 (commit e5bc1a5).
- **The lock bench lost its store current with the droop servo.** The store became a B source, so `i(vstore)` no longer existed and every row of the run read nothing. Fix: a 0 V source named Vstore in series carries the current.
- **A code-line driver too weak for bit 2.** Once the codes bench drove its lines through the product's cells and timed settling from the logic's edge, the carry into code 4 at slow_cold and 2.0 V settled 18.6 ns after the edge, and 5 of 21 steps missed 14 ns. The and2_4 took bit 2's line, with its 1 pF decoupling MIM and gate resistors, 10.8 ns to half rail (a scratch copy of that codes deck). A buf_16 after the and2_4 brought it to 1.4 ns and the settling to 11.7 ns, but the lock bench then ran about four times slower (a 130 ns slice of the tt deck took over 5 minutes against 58 s without it, and 71 s with a buf_8), for a reason we did not find. Fix: a buf_8 after each and2_4, 4.4 ns to half rail, and the codes bench at slow_cold read at most 12.8 ns.
- **Newton overflowed in a gate resistor at the operating point.** With the buf_8 drivers the codes bench at slow_cold and 2.3 V printed "out of range for ^" in a res_xhigh_po body expression on code1's gate resistor before gmin stepping found the point, and the error voided the run. Fix: the code lines start the operating point at 0, their level at rest and after reset, in the codes bench and in the top level.
- **The logic's own delay moved a lock one code up at slow_cold.** The co-simulation gave the logic 10 ps, while the flow gives 2.29 ns from the clock port to the code outputs at its slow corner. A scratch copy of the lock deck at slow_cold and 2.3 V with 2.3 ns locked the second search at code 2 (12.42 dBm) instead of code 1 (11.95 dBm). Every row still held, but the code had settled too late for its own strobe. Fix: the co-simulation takes 2.3 ns at every corner, the flow bounds the code outputs by it, and the counter's clock delay is six buffers instead of eight. With these and the buf_8 line drivers the second search at slow_cold and 2.3 V locked code 1 again (11.94 dBm, `signoff sim` on 362bc07, and the clean-clone run of 2eec993).
- **The slow_hot lock runs took twice as long as tt's.** 200 ns slices of the lock deck at 2.3 V (scratch copies, outside the project) took 66,800 Newton iterations at slow_hot against 40,700 at tt for about the same 11,000 time points. At ss and 27 C the slice took 41,700, without the three p-well to deep n-well diodes of array_wells 37,600, without the deep n-well to substrate diodes 70,300, and with abstol at 1e-9 66,000. The kit's pw2dn diode at 70 C therefore costs the extra iterations. Not fixed: the diodes are the kit's devices and carry the well junction rows, and no setting that would cut their iterations was found.

The capture's margin was read in named scratch runs outside CI, copies of the lock deck at 2.3 V on
commit 362bc07 (drawn core). The first search ran at 1.9 V, so that the second search captured from a
high code (code 6 at slow_cold, code 7 at slow_hot). The detector's clear input was replaced by clear
ORed with a copy delayed 3 ns through an ideal line (the reset ends 3.0 ns later), or ANDed with the
inverse of a copy delayed 10 ns (clear is 13.0 ns wide, so the reset ends 3.0 ns earlier). reached
was read 1.8 ns after the first strobe of the second search, of the retrigger from the drooped held
code and of the restart.

| Corner | Reset end | Locks | First strobe after each capture |
|---|---|---|---|
| slow_cold | 3 ns earlier | 6, 1, 3 | not reached, all three |
| slow_cold | as built | 6, 1, 3 | not reached, all three |
| slow_cold | 3 ns later | 6, 1, none | not reached, all three |
| slow_hot | 3 ns earlier | 7, 2, 3 | not reached, all three |
| slow_hot | as built | 7, 2, 3 | not reached, all three |
| slow_hot | 3 ns later | 7, 2, 3 | not reached, all three |

Every first strobe read right, so the reset's end has at least 3 ns of margin either way at both
corners. The slow_cold run with the later end stopped at 802.5 ns with a time step too small on the
rf_in source, after the restart's first strobe and before its relock, and the two runs with the
earlier end stopped after 1029 ns on the added B source, in the idle window. These stops are in the
scratch copies' ideal delay and logic, which the product does not have, and were not chased.

## Forward bias of the array switches' own junctions

switch_junction_forward reads 0.75 V at slow_cold and 2.6 V against 0.3 V (clean-clone run of
2eec993). Three attempts were made on the extracted array, each by editing the drawn array's
extraction and schematic alike in a scratch copy of commit f52ad3b and running the codes bench at
slow_cold and 2.6 V:

| Attempt | Change | switch_junction_forward | Other effect |
|---|---|---|---|
| 1 | off switches' drain and middle hub raised from 0.31 V to about 0.6 V (hub resistors 1.2 kohm and about 6 kohm) | 0.73 V | an off switch held 1.36 V, against 1.2 V |
| 2 | body resistors halved, 3.8 kohm to about 1.9 kohm | 0.75 V | none seen |
| 3 | body resistors cut to about 180 ohm | 0.74 V | array junction voltage up from 1.13 to 1.56 V, an off switch at 1.21 V |

None moved the figure by more than 0.02 V. The forward bias therefore does not come from the p-well's
swing, which the body resistor sets, nor from the hub's DC level, which the junction's own
rectification overrides through the 50 kohm bias resistors. It comes from the off pair's drain and
middle nodes, which the bit MIM couples to the cold node, swinging below the grounded p-well by
their RF amplitude on each trough. Holding them off the junction needs a p-well that follows those
nodes or a bias below vss, which is another array topology. The row stays listed with its figure.

## Envelope model

- **The chain deck stopped with the logic inside it.** With the RTL co-simulated in the fit's chain deck, the transient stopped 1.5 ns into the burst with a time step too small. Fix: the fit's chain deck drives its code lines from a schedule through buf_8 cells, and a separate deck (benches/model/timing.sp) measures the logic card's delays, which the replay then takes.
- **The hold fit compared each sample with the prediction one step later.** The fit stepped its hold equation before comparing, so a known-answer test with synthetic data read the decay rate, the follower slope and the reset resistance 13 %, 11 % and 18 % high. Fix: each sample is compared before the step. The test then read them within 3 %, 3 % and 8 %.
- **Garbled fit data ended the script with a raw Tcl error.** A NaN in fit.dat or a timing.dat of the wrong width stopped fit.tcl without its own message, and a missing lock line in the burst log dropped that trigger from the worst-pick silently. Fix: both tables are read by one procedure that rejects non-numeric values and short tables, and the burst reader requires consecutive trigger indices.

## Ratings

- **The vstore rating of 2.7 V rested on a drain peak read low.** The codes bench takes a 25 ps step and raises rf_en with rf_in's first edge, which clips the first on-phase, so it reads the first turn-off of a burst low. Scratch copies of the codes deck at fast_cold with a 5 ps step and rf_en high before rf_in put the first peak above 10.5 V at 2.7 V, and also with more than 50 % rf_in duty or series inductance in the vstore feed at 2.6 V. Fix: the rating is 2.6 V, and the datasheet asks for 50 % duty and a decoupled vstore pin. The codes bench was not changed.
