# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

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
