* output_filter
.subckt output_filter in ant vss

* SERIES ARMS
* 35.4 ohm arms (6.15 nH) and a 35.4 ohm shunt make a 90 degree T that presents 25 ohm at in for the
* 50 ohm port. The lower loop resistance lowers the array's voltage at a given series Q.
Linput in input_loss 6.15n
Rinput input_loss middle 2.36
Loutput middle output_loss 6.15n
Routput output_loss ant 2.36

* SHUNT ARM
* The shunt arm resonates at 1830 MHz and shorts the second harmonic, which the class-E drain carries at
* about -8 dBc. At 915 MHz it is 35.4 ohm capacitive (2.05 nH with 3.69 pF).
Ltrap middle trap_loss 2.05n
Rtrap trap_loss trap 0.79
XCtrap trap vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=4
.ends
