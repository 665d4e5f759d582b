.subckt tuning_array cold code0 code1 code2 vdd18 vss
+ bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well

* UNIT CAPACITOR
* The unit MIM and the fixed part are retuned here and nowhere else. A unit is 0.34 pF.
.param unit_w=12.8 unit_l=12.8 fixed_l=9.4

* FIXED PART
* Eight cells of the unit width and fixed_l, 1.99 pF, with the bottom plates on vss. The drawn
* array adds about 0.3 pF to every code (the bits' bottom plates, the cold bar and the switches'
* contact columns), so the fixed part sits 0.2 pF below the 2.2 pF that the codes were first tuned
* with, which leaves code 7 at slow_hot and code 0 at fast_cold about equal margins.
XCF1 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF2 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF3 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF4 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF5 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF6 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF7 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF8 cold vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}

* BIAS HUBS
* Deep n-wells at 0.4 vdd18 and off switch drains at vdd18/6, from a 100 uA divider stiff enough
* that the on pairs, which pull their own drain resistors to vss, move the hubs by a few tens of mV.
XRH1 vdd18 well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5   $ 10.8k
XRH2 well_bias drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=0.57 $ 4.2k
XRH3 drain_bias vss vss sky130_fd_pr__res_xhigh_po_0p69 l=0.93      $ 3.1k, on 0p69 because the kit draws xhigh_po no shorter than 0.5 um

* BIT 0
XC0A1 bit0_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM0U bit0_drain bit0_gate_upper bit0_middle bit0_body sky130_fd_pr__nfet_01v8 w=241.92 l=0.15 nf=48 ad=35.08 as=36.44 pd=255.84 ps=256.38
XM0L bit0_middle bit0_gate_lower vss bit0_body sky130_fd_pr__nfet_01v8 w=241.92 l=0.15 nf=48 ad=35.08 as=36.44 pd=255.84 ps=256.38
XC0K bit0_drain bit0_middle sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ evens the pair's off voltage, see the notes
XC0UD bit0_gate_upper bit0_drain sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ bootstrap, 70 fF each
XC0US bit0_gate_upper bit0_middle sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XC0LD bit0_gate_lower bit0_middle sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XC0LS bit0_gate_lower vss sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XR0GU code0 bit0_gate_upper vss sky130_fd_pr__res_xhigh_po_2p85 l=14.0 $ 10k, upper gate off the loss peak, see the notes
XR0GL code0 bit0_gate_lower vss sky130_fd_pr__res_xhigh_po_2p85 l=7.0 $ 5.0k
XR0D bit0_drain drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50k, pulls an off pair back to its hub within a hold
XR0M bit0_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XR0B bit0_body vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.16 $ 3.8k, halves the body loss, see the notes
XR0W bit0_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4 $ 40k, holds the well while its body shifts
XC0D vss code0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, keeps gate RF off the buffer

* BIT 1
XC1A1 bit1_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC1A2 bit1_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM1U bit1_drain bit1_gate_upper bit1_middle bit1_body sky130_fd_pr__nfet_01v8 w=484.03 l=0.15 nf=97 ad=70.16 as=71.5 pd=511.97 ps=512.51
XM1L bit1_middle bit1_gate_lower vss bit1_body sky130_fd_pr__nfet_01v8 w=484.03 l=0.15 nf=97 ad=70.16 as=71.5 pd=511.97 ps=512.51
XC1K bit1_drain bit1_middle sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC1UD bit1_gate_upper bit1_drain sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ bootstrap, 140 fF each
XC1US bit1_gate_upper bit1_middle sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XC1LD bit1_gate_lower bit1_middle sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XC1LS bit1_gate_lower vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XR1GU code1 bit1_gate_upper vss sky130_fd_pr__res_xhigh_po_2p85 l=7.0 $ 5.0k, upper gate off the loss peak
XR1GL code1 bit1_gate_lower vss sky130_fd_pr__res_xhigh_po_2p85 l=3.5 $ 2.6k
XR1D bit1_drain drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XR1M bit1_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XR1B bit1_body vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.16
XR1W bit1_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4
XC1D vss code1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* BIT 2
XC2A1 bit2_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A2 bit2_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A3 bit2_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A4 bit2_drain cold sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM2U bit2_drain bit2_gate_upper bit2_middle bit2_body sky130_fd_pr__nfet_01v8 w=968.06 l=0.15 nf=194 ad=140.31 as=141.66 pd=1023.94 ps=1024.48
XM2L bit2_middle bit2_gate_lower vss bit2_body sky130_fd_pr__nfet_01v8 w=968.06 l=0.15 nf=194 ad=140.31 as=141.66 pd=1023.94 ps=1024.48
XC2K bit2_drain bit2_middle sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ trimmed for the off lower switch, see the notes
XC2UD bit2_gate_upper bit2_drain sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 $ bootstrap, 280 fF each
XC2US bit2_gate_upper bit2_middle sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC2LD bit2_gate_lower bit2_middle sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC2LS bit2_gate_lower vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XR2GU code2 bit2_gate_upper vss sky130_fd_pr__res_xhigh_po_2p85 l=3.7 $ 2.7k, upper gate off the loss peak, sets the carry settling
XR2GL code2 bit2_gate_lower vss sky130_fd_pr__res_xhigh_po_2p85 l=1.12 $ 0.92k
XR2D bit2_drain drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XR2M bit2_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XR2B bit2_body vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.16
XR2W bit2_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4
XC2D vss code2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* NOTES
* Both switches of a pair share one p-well in one deep n-well. An off pair's body swings about half of
* the pair voltage. The deep n-well follows about 0.7 of the body swing through the junction
* capacitances and sits at 0.4 vdd18, which keeps both well junctions reverse biased over the cycle.
* Through a 442k well resistor a body's shift pulled its well to within 0.1 V of forward bias and the
* transient stopped at that body node, so the wells hang on 40k.
* Each body is held near vss through 3.8k. The kit's p-well diode carries a series resistance of
* about 1e-12 ohm, which leaves ngspice a current resolution near 1e-4 A at the body (an operating
* point of the two well diodes alone reads the source current in steps of 2.4e-4 A). An off body
* drifted to -1.6 V through 10k at slow_hot, and to -2.4 V through 500k at slow_cold, where the
* transient then stopped. The 3.8k bounds that error to about 0.4 V. At 2.1k the body resistors
* took about a quarter of the array's series resistance at code 0. At 3.8k every body's mean stays
* within 0.12 V of vss at 2.6 V, slow_cold and slow_hot, on the drawn array.
* Each pair's drain to middle MIM is about twice the bootstrap MIM's area. At the bootstrap's size
* the upper switch of an off pair took about 60 % of the pair voltage (1.31 V at slow_cold, 2.6 V,
* code 0, on the drawn array), and at twice the size it held 1.16 V.
* The lower gate resistors of bits 0 and 1 are 1.5 times their binary-scaled values. With the scaled
* values those bits turned off well before bit 2 turned on, and on the drawn array the port envelope
* dipped and then rang 0.14 dB over code 4 across the 3 to 4 carry at fast_cold, 2.0 V.
* The upper gate resistors are two to three times the lower ones. An off upper gate follows about
* three quarters of the pair voltage against the code line and a lower gate about a quarter, so the
* upper resistors took most of the gate loss, and bit 2's sat near the loss peak (R near 1/(wC)).
* Doubling every gate resistor instead overshot the 3 to 4 carry by 0.16 dB at fast_cold, 2.6 V.
* With less loss in the off pairs the middle node swings further, so bit 2's drain to middle MIM is
* trimmed below twice the bootstrap's area to move some of that swing onto the upper switch. At
* 16.4 um the lower switch of an off bit 2 reached 1.20 V at slow_cold, 2.6 V, code 0.
* The well junctions are not extracted from the drawing, so they stand in array_wells on the body
* and well ports.

.ends tuning_array
