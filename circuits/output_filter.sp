* output_filter
.subckt output_filter in ant vss

* SERIES ARMS
* 8.7 nH is 50 ohm at 915 MHz, so the T matches 50 ohm with a 90 degree shift
Linput in input_loss 8.7n
Rinput input_loss middle 3.34
Loutput middle output_loss 8.7n
Routput output_loss ant 3.34

* SHUNT ARM
* The shunt arm resonates at 1830 MHz and shorts the second harmonic, which the class-E drain carries at
* about -8 dBc. At 915 MHz it is 50 ohm capacitive (2.9 nH with 2.6 pF).
Ltrap middle trap_loss 2.9n
Rtrap trap_loss trap 1.11
XCtrap trap vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=4
.ends
