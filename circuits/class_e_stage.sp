* class_e_stage
.subckt class_e_stage gate drain vdd18 vss

* SWITCH
* 600 um total in two halves of 100 fingers at 3 um, so the thin-oxide switch adds about 1.5 ohm to the on-resistance.
* The 3 um fingers make each half as long as a cascode row, so that the source current runs straight between them.
XMswitch_a source gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100 ad=49.5 as=50.4 pd=333 ps=340
XMswitch_b source gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100 ad=49.5 as=50.4 pd=333 ps=340

* CASCODE
* 1200 um of thick oxide, about 3.5 ohm at a 1.8 V gate. Wider cuts the loss at 2.0 V but adds drain junction
* and overlap capacitance, which is nonlinear and lifts the drain peak. Junction areas are the drawn ones, with
* the drain on the inner strips that two fingers share.
XMcascode_a drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=43.5 as=45 pd=317 ps=328
XMcascode_b drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=43.5 as=45 pd=317 ps=328
XMcascode_c drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=43.5 as=45 pd=317 ps=328
XMcascode_d drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=43.5 as=45 pd=317 ps=328

* CASCODE GATE DECOUPLING
* 2.7 kohm and 7 pF keep the drain's coupling through Cgd off the 1.8 V rail (corner near 9 MHz)
XRgate vdd18 cascode_gate vss sky130_fd_pr__res_high_po_0p35 l=1.7
XCgate_a cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_b cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_c cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_d cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SHUNT CAPACITOR
* Two MIMs in series, because the drain swings to about 9 V. About 0.26 pF in all, the rest of the class-E
* shunt capacitance being the cascode's drain, the capacitance that the array reflects and the layout's.
* The drawn stage adds about 0.35 pF on the drain, 0.2 pF of it between the cascode's drain and source
* fingers, so the MIMs are 16 um where the schematic alone had 22 um. The extracted stage then gives the
* port power (within 0.06 dB) and the burst's drain peak (within 0.1 V) that 22 um gave the schematic.
* Simulated without its layout, this schematic gives about 0.35 dB more power and, at fast_cold and 2.6 V,
* an 11.5 V drain peak.
XCshunt_top drain shunt_mid sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCshunt_bottom shunt_mid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* about 200 kohm sets the middle plate's DC level, far above the MIMs' reactance
XRshunt_mid shunt_mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27

.ends
