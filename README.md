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
 rf_in, rf_en --> predriver --> class_e_stage -- drain --> transformer -- sec --> tuning_array --> output_filter --> ant --> 50 ohm
                  (vdd18)       (switch, cascode,          (Lp = feed,              ^ code[2:0]   (T low-pass,      |
                                 shunt MIM)                 vstore)                 |              2f0 trap)        v
 clk, trigger, rst_n, rf_en --> power_control (RTL) <-- reached -- comparator <-- det, rep -- peak_detector <-- vref
                                 |  `-- clear -------------------------------------------> (hold reset)
                                 `--> locked, code[2:0]
```

## Results

RESULTS_TABLE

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

After rst_n the code is 0 (lowest power) and locked is low. The first rising clk edge after a trigger
rises captures it, returns the code to 0, starts a search and raises `clear` for one period. From the
rise of `clear` the detector grounds its hold node for about 5.6 ns, past the port's settling. The
comparator strobes on each falling edge and its latch holds `reached` until the next strobe. On the
next rising edge the counter locks if reached is high or the code is 7, and otherwise counts up. Each
code bit turns off at once and turns on about 0.7 ns later, so a carry never passes through a higher
code. A trigger during a search restarts it. Code 7 is judged 8 edges after the capture, so a lock
comes at most 8.5 clocks after the trigger.

The stage is a parallel-circuit class-E. A 600 um thin-oxide switch sits under a 1200 um thick-oxide
cascode whose gate is on vdd18. The transformer's 15 nH primary is the feed, and its coupling of 0.7
leaves about 7 nH of leakage in series with the array, which evens out the array's steps. The array
has a fixed 1.29 pF and bits of 0.15, 0.30 and 0.60 pF, each a stacked pair of switches in its own deep
n-well. The T low-pass after the array has a second-harmonic trap in its shunt arm.

## Departures from the plan

- The feed is 15 nH and the shunt MIM 0.5 pF, not 34 nH and 0.45 pF, because the series array
  reflects a shunt capacitance of about Q·G that the plan's network did not count.
- The detector's hold node decays at 11 to 23 mV/ns, not at most 2 mV/ns. A 2 mV/ns follower could
  not settle within a clock, so a faster hold node with a two-section ripple filter is used. The
  ripple at det is 0.06 dB at tt and 0.11 dB at fast_cold.
- The detector's reset is a 5.6 ns one-shot from `clear`, which power_control raises on every
  captured trigger, not a 2 ns pulse from the rise of search.
- rf_en enters power_control, which holds code 0 and ignores triggers while it is low.
- The array settles in 19 to 61 ns after a code edge, not 3 ns (listed in `signoff/pending`).

## Use

The project needs the sign-off command `signoff`, installed on this kind of machine, besides ngspice,
Icarus Verilog and Tcl. Its last line is the verdict, and only SIGNOFF PASS means signed off.

```
make lock      # the whole circuit at the typical corner, through signoff sim
make test      # the project's own tests, then signoff run on signoff/azutune.toml
```

`make codes` and `make trip` run the other benches at one corner (`CORNER=slow_cold`, for example).
What is not met or not built yet is listed, with its reason, in `signoff/pending`.
