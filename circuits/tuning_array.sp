.subckt tuning_array sec out code0 code1 code2 vdd18 vss

* UNIT CAPACITOR
* The unit MIM and the fixed part are retuned here and nowhere else. A unit is 0.30 pF.
* Each bit is two equal unit groups in series, one each side of its switch pair, so bit 0 is 0.15 pF.
.param unit_w=12.1 unit_l=12.1 fixed_l=12.7

* FIXED PART
* Four cells of the unit width and fixed_l, 1.29 pF. Bottom plates (c1) go on sec.
XCF1 out sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF2 out sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF3 out sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}
XCF4 out sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={fixed_l}

* BIAS DIVIDER
* Switch drains and sources sit at vdd18/4, so a grounded gate gives -0.45 V when off and
* vdd18 on the gate leaves 1.35 V on. The wells sit at vdd18/3 (0.6 V), which centres the
* RF swing of the well between the p-well and substrate junctions.
XRD1 vdd18 well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=27     $ 199k, 6 uA through the divider
XRD2 well_bias drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 26k
XRD3 drain_bias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10    $ 74k

* BIT 0
XC0A1 bit0_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC0B1 bit0_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM0U bit0_upper bit0_gate_upper bit0_middle bit0_body_upper sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=22 ad=15.66 as=16.44 pd=114.26 ps=119.99 $ scaled from 200 um for a 0.3 pF bit, branch Q 34 at ss, 70 C
XM0L bit0_lower bit0_gate_lower bit0_middle bit0_body_lower sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=22 ad=15.66 as=16.44 pd=114.26 ps=119.99 $ same as XM0U
XC0K bit0_upper bit0_middle sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 27 fF, evens the off voltage of the pair
XR0GU code0 bit0_gate_upper vss sky130_fd_pr__res_xhigh_po_0p35 l=18 $ 133k, four times bit 2
XR0GL code0 bit0_gate_lower vss sky130_fd_pr__res_xhigh_po_0p35 l=18 $ 133k
XR0DU bit0_upper drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40  $ 295k, fixed bias so sized for leak alone
XR0DM bit0_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 295k
XR0DL bit0_lower drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40  $ 295k
XR0BU bit0_body_upper vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ 442k, fixed bias
XR0BL bit0_body_lower vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ 442k
XR0W bit0_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=60  $ 442k, fixed bias
XC0W vss bit0_well sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, see the note on well swing
XC0D vss code0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11         $ 0.25 pF, keeps gate RF off the buffer

* BIT 1
XC1A1 bit1_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC1A2 bit1_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC1B1 bit1_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC1B2 bit1_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM1U bit1_upper bit1_gate_upper bit1_middle bit1_body_upper sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=43 ad=31.32 as=32.1 pd=228.53 ps=234.25 $ twice bit 0
XM1L bit1_lower bit1_gate_lower bit1_middle bit1_body_lower sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=43 ad=31.32 as=32.1 pd=228.53 ps=234.25 $ same as XM1U
XC1K bit1_upper bit1_middle sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 41 fF
XR1GU code1 bit1_gate_upper vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ 66k
XR1GL code1 bit1_gate_lower vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ 66k
XR1DU bit1_upper drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR1DM bit1_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR1DL bit1_lower drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR1BU bit1_body_upper vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XR1BL bit1_body_lower vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XR1W bit1_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XC1W vss bit1_well sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ 86 fF
XC1D vss code1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ 0.5 pF

* BIT 2
XC2A1 bit2_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A2 bit2_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A3 bit2_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2A4 bit2_upper sec sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2B1 bit2_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2B2 bit2_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2B3 bit2_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XC2B4 bit2_lower out sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
XM2U bit2_upper bit2_gate_upper bit2_middle bit2_body_upper sky130_fd_pr__nfet_01v8 w=432 l=0.15 nf=86 ad=62.64 as=63.4 pd=457.06 ps=462.78 $ four times bit 0
XM2L bit2_lower bit2_gate_lower bit2_middle bit2_body_lower sky130_fd_pr__nfet_01v8 w=432 l=0.15 nf=86 ad=62.64 as=63.4 pd=457.06 ps=462.78 $ same as XM2U
XC2K bit2_upper bit2_middle sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25 $ 81 fF
XR2GU code2 bit2_gate_upper vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ 33k, sets the leak and settling trade
XR2GL code2 bit2_gate_lower vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ 33k
XR2DU bit2_upper drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR2DM bit2_middle drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR2DL bit2_lower drain_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XR2BU bit2_body_upper vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XR2BL bit2_body_lower vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XR2W bit2_well well_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=60
XC2W vss bit2_well sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF
XC2D vss code2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF

* NOTES
* Each switch has its own p-well inside the pair's deep n-well, so a body rides at the midpoint
* of its own drain and source and its junctions see half of the switch voltage.
* The middle node of an off pair loses current to the substrate through the wells, which would
* leave the upper switch holding most of the pair voltage. XCnK puts that current back.
* XCnW is meant to pull the well swing to about half of the body swing, so that neither well
* junction passes 1.8 V. Without the well diodes (below) the codes bench still reads more.
* The p-well to deep n-well and deep n-well to substrate diodes are not instanced. With the kit's
* models ngspice stopped at the burst start (timestep too small at the body nodes), because their
* series resistance scales to about 1e-12 ohm. Their voltages are still read on the well nodes.

* WIRE LOADS
* sec and out carry the MIM bottom plates (11 and 7 units, metal3 area and fringe) and 100 um of metal4.
CWSEC sec vss 80f
CWOUT out vss 55f
* Bias hubs, 150 um of metal1 to the three pairs.
CWDRAIN drain_bias vss 8f
CWWELL well_bias vss 8f
* Code lines, 200 um of metal2 from the logic buffers.
CWCODE0 code0 vss 10f
CWCODE1 code1 vss 10f
CWCODE2 code2 vss 10f
* Pair nets: top-plate drop and drain strap (upper, lower), middle strap, gate bus and resistor head,
* tap rings. Bit 0 is the base, bit 1 takes 1.5 and bit 2 takes 2.5 of it.
CW0UPPER bit0_upper vss 6f
CW0LOWER bit0_lower vss 6f
CW0MIDDLE bit0_middle vss 4f
CW0GATEUP bit0_gate_upper vss 3f
CW0GATELO bit0_gate_lower vss 3f
CW0BODYUP bit0_body_upper vss 2f
CW0BODYLO bit0_body_lower vss 2f
CW0WELL bit0_well vss 2f
CW1UPPER bit1_upper vss 9f
CW1LOWER bit1_lower vss 9f
CW1MIDDLE bit1_middle vss 6f
CW1GATEUP bit1_gate_upper vss 4.5f
CW1GATELO bit1_gate_lower vss 4.5f
CW1BODYUP bit1_body_upper vss 3f
CW1BODYLO bit1_body_lower vss 3f
CW1WELL bit1_well vss 3f
CW2UPPER bit2_upper vss 15f
CW2LOWER bit2_lower vss 15f
CW2MIDDLE bit2_middle vss 10f
CW2GATEUP bit2_gate_upper vss 7.5f
CW2GATELO bit2_gate_lower vss 7.5f
CW2BODYUP bit2_body_upper vss 5f
CW2BODYLO bit2_body_lower vss 5f
CW2WELL bit2_well vss 5f

.ends tuning_array
