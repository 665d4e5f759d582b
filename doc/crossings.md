# Crossings

The four corners that CI runs pair the process with its own passives, supply and rail: slow silicon
with high resistors and capacitors at 2.0 V and 1.71 V, fast silicon with low passives at 2.6 V and
1.89 V. The specification's ranges also allow the crossings below, where each pairing is broken. We
ran the shortest bench of each block once at each of them with `make crossings`, which calls
`signoff sim` on crossings/azutune_crossings.toml (the project's configuration plus these corners).
The codes bench holds the predriver, the stage, the transformer, the array, the output filter and
the detector's load. The kick bench holds the detector and the comparator on the same chain.

| Crossing | Process | Temperature | Resistors and capacitors | vstore | vdd18 |
|---|---|---|---|---|---|
| fast_hot_low | ff | 70 C | low | 2.0 V (codes: 2.0, 2.3, 2.6 V) | 1.71 V |
| slow_passives_low | ss | -20 C | low | 2.0 V (codes: 2.0, 2.3, 2.6 V) | 1.71 V |
| fast_passives_high | ff | -20 C | high | 2.6 V (codes: 2.0, 2.3, 2.6 V) | 1.89 V |
| fast_rail_low | ff | -20 C | low | 2.6 V (codes: 2.0, 2.3, 2.6 V) | 1.71 V |
| slow_rail_high | ss | 70 C | high | 2.0 V (codes: 2.0, 2.3, 2.6 V) | 1.89 V |

## Results

The figures below come from `make crossings` on commit 7b90c17, with the stage and the array
simulated from their extraction (capacitance only), the capture of the review of the drawn core, and
the codes bench driving its lines through the product's code-line cells (two delay gates, an and2_4
and a buf_8) with settling timed from the logic's edge.

| Crossing | Code 0 at 2.6 V | Code 7 at 2.0 V | Largest step | Step into the lock, 2.3 V | Drain peak | Off switch | Junction | Settling |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 11.37 dBm | 11.29 dBm | 0.45 dB | 0.32 dB | 9.54 V | 0.97 V | 1.03 V | 10.4 ns |
| slow_passives_low | 11.52 dBm | 11.33 dBm | 0.42 dB | 0.31 dB | 9.47 V | 0.95 V | 1.06 V | 9.8 ns |
| fast_passives_high | 12.54 dBm | 13.07 dBm | 0.62 dB | 0.62 dB | 9.13 V | 1.24 V | 1.23 V | 16.7 ns |
| fast_rail_low | 11.50 dBm | 11.49 dBm | 0.47 dB | 0.33 dB | 9.76 V | 1.01 V | 1.03 V | 9.3 ns |
| slow_rail_high | 12.37 dBm | 12.48 dBm | 0.54 dB | 0.54 dB | 8.30 V | 1.16 V | 1.29 V | 14.5 ns |

Every crossing met the drain peak (10.5 V), the harmonics (-36.6 dBc at worst), the steps'
monotonicity, the carry overshoot, the array's junction voltage, the well junctions' reverse bias and
the operating point. The comparator's gate nodes stayed within 0.17 V of the rails and its operating
point within them.

What the crossings showed:

- **The MIM corner moves the whole code range.** With low capacitors at 2.0 V, code 7 gives only
  11.29 to 11.49 dBm, against the 11.95 dBm that the top_code_power row asks of slow_hot. With high
  capacitors at 2.6 V, code 0 gives 12.37 to 12.54 dBm, against the 11.65 dBm that bottom_code_power
  asks of fast_cold. At the four CI corners the capacitor corner moves with the process, and the two
  partly cancel. The loop still ends inside 11 to 13 dBm, at code 7 or code 0, so power_all is
  expected to hold there, but the lock lands up to 0.7 dB from the target. A wider range needs more
  than three bits with steps of at most 0.75 dB. Listed in signoff/pending as crossing-range.
- **Settling misses 14 ns with high capacitors at 2.6 V.** It reads 16.7 ns at fast_passives_high and
  14.5 ns at slow_rail_high, from the logic's edge. The larger array capacitance slows the port's
  step, and at the CI corners the worst is 13.9 ns (slow_hot, 2.6 V). Listed as crossing-settling.
- **The off upper switch holds 1.24 V** at fast_passives_high and 2.6 V, against 1.2 V, and the step
  into the locking code is 0.62 dB there, against 0.6 dB. Listed under crossing-range.
- **The kick bench read no kick figure.** Its ramp starts at a voltage picked per corner from vdd18
  and the temperature, which at these crossings puts the port above the trip from the first strobe,
  so kick_error prints its no-crossing value (99). The comparator's overshoot and operating point were
  read. The ramp start was not changed. Listed in signoff/pending as crossing-kick.
- **The switches' own junctions are forward biased** by 0.57 to 0.75 V, as at the CI corners.

Not run at the crossings: the lock bench, the trip bench, the model and mismatch.
