* class_e_stage
.subckt class_e_stage gate drain vdd18 vss

* SWITCH
* 600 um total in two halves of 60 fingers at 5 um, so the thin-oxide switch adds about 1.5 ohm to the on-resistance
XMswitch_a source gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=43.5 pd=317 ps=317
XMswitch_b source gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=43.5 pd=317 ps=317

* CASCODE
* 1200 um of thick oxide, about 3.5 ohm at a 1.8 V gate. Wider cuts the loss at 2.0 V but adds drain junction
* and overlap capacitance, which is nonlinear and lifts the drain peak.
XMcascode_a drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=58.5 as=43.5 pd=347 ps=317
XMcascode_b drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=58.5 as=43.5 pd=347 ps=317
XMcascode_c drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=58.5 as=43.5 pd=347 ps=317
XMcascode_d drain cascode_gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=58.5 as=43.5 pd=347 ps=317

* CASCODE GATE DECOUPLING
* 2.7 kohm and 7 pF keep the drain's coupling through Cgd off the 1.8 V rail (corner near 9 MHz)
XRgate vdd18 cascode_gate vss sky130_fd_pr__res_high_po_0p35 l=1.7
XCgate_a cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_b cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_c cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate_d cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SHUNT CAPACITOR
* Two MIMs in series, because the drain swings to about 9 V. About 0.5 pF in all, the rest of the class-E
* shunt capacitance being the cascode's drain and the capacitance that the array reflects.
XCshunt_top drain shunt_mid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCshunt_bottom shunt_mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 200 kohm sets the middle plate's DC level, far above the MIMs' reactance
XRshunt_mid shunt_mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27

* WIRE LOADS
* drain: 150 um of wide metal 4 to the transformer pad at about 0.1 fF/um
Cwire_drain drain vss 15f
* source: short strap between the two device rows, 40 um of metal 2
Cwire_source source vss 5f
.ends
