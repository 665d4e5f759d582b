* peak_detector
.subckt peak_detector ant vref clear det rep vdd18 vss

* BIAS CURRENT
XRbias vdd18 bias_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=26      ; about 6 uA at 1.8 V
XMbias bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mirror unit, long for matching
XCbias bias_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds the mirror gate when the discharge switch kicks it
Cwire_bias bias_gate vss 3f   ; about 60 um of route to the mirrors

* REFERENCE LADDER
* Each follower gate returns to its own tap through a resistor that carries no current, so only the
* ladder ratio sets the trip. Taps are 18.36 and 12 of 20.36 units of 0.7 kohm (about 115 uA from
* vref), drawn as three resistors of 2, 6.36 and 12 units, the middle one trimmed to centre the trip
* at tt and slow_cold in the trip bench. The detector gate rectifies part of the port swing
* into its tap, and a stiff ladder lets the tap recover within a nanosecond after a power step. A
* 7 kohm ladder with 3.3 pF taps has a time constant near 100 ns.
XRladder_top    vref          gate_rep_bias vss sky130_fd_pr__res_high_po_5p73 l=25     ; 2 units
XRladder_middle gate_rep_bias gate_det_bias vss sky130_fd_pr__res_high_po_5p73 l=79.5   ; 6.36 units
XRladder_bottom gate_det_bias vss           vss sky130_fd_pr__res_high_po_5p73 l=150    ; 12 units
XCrep_bias gate_rep_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdet_bias gate_det_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DETECTOR INPUT DIVIDER
* Both halves are built from one 3x3 um unit so that the ratio holds at every
* cap corner. The follower gate adds about 17 fF to the lower half, and that
* part does not track the MIM corner, which sets most of the trip shift.
XCin1 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin2 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin3 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin4 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin5 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin6 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin7 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCin8 ant gate_det sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow1 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow2 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow3 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow4 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow5 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow6 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow7 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow8 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow9 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XClow10 gate_det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRgate_det gate_det gate_det_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5   ; 10 kohm, about 20x the divider reactance
Cwire_ant ant vss 2f            ; 30 um from the pad route to the divider
Cwire_gate_det gate_det vss 1f  ; local, divider to follower

* REPLICA INPUT DIVIDER
* Same units as the detector divider, with the top returned to vss.
XCrin1 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin2 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin3 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin4 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin5 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin6 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin7 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrin8 vss gate_rep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow1 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow2 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow3 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow4 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow5 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow6 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow7 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow8 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow9 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrlow10 gate_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRgate_rep gate_rep gate_rep_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
Cwire_gate_rep gate_rep vss 1f

* FOLLOWERS
* Wide and short so that the peak current stays near weak inversion. Each sits
* in its own p-well in deep n-well with the body on its source, which lifts
* det and rep by about 0.2 V into the preamplifier's input range.
XMfollow_det vdd18 gate_det peak peak sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; W*L = 4 um2
XMfollow_rep vdd18 gate_rep peak_rep peak_rep sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WELLS
* Each follower's p-well is its source. The p-well holds the follower and its tap ring, about 6 by
* 6 um. The deep n-well reaches 1.03 um beyond it under the n-well ring, and the ring another
* 0.4 um outside, so the junction to the substrate is about 8.9 um square.
* The deep n-wells are tied to their own p-wells, so the substrate junction is reverse biased by
* the hold voltage and the p-well junction is shorted: no voltage, no current, no charge. It is
* drawn but not instanced. The kit's pw2dn model puts about 2.5e-11 ohm of series resistance on
* its anode, and on the hold node that gave ngspice a phantom current of microamperes, held the
* node at 1.4 V with the follower off (a slow_cold mismatch sample), and spread the trip.
* The ps2dn model puts its series resistance on the substrate side, which is ground.
XDdeep_det vss peak sky130_fd_pr__model__parasitic__diode_ps2dn area=79 perim=35.5
XDdeep_rep vss peak_rep sky130_fd_pr__model__parasitic__diode_ps2dn area=79 perim=35.5

* HOLD AND SINKS
* The follower's gate-source capacitance couples the gate swing onto the hold node, which the
* replica never sees. With 205 fF that was about 45 mV of carrier ripple, and about 1 pF cuts it
* to 15 mV.
XChold peak vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; about 1 pF
XChold_rep peak_rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMsink peak bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ten units put the replica near the follower's peak current density.
XMsink_rep1 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep2 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep3 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep4 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep5 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep6 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep7 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep8 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep9 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_rep10 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_peak peak vss 2f

* RIPPLE FILTER
* With the preamplifier's gate on det, 35 kohm sections delayed det by about 5.7 ns, and a code
* one step above the trip reached the strobe about 6 mV short. The preamplifier's own output pole
* takes most of the carrier, so the sections are cut to about 14 kohm.
XRfilter1 peak middle vss sky130_fd_pr__res_xhigh_po_0p35 l=1.9     ; 14 kohm, about 2 ns of delay to det
XCmiddle middle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRfilter2 middle det vss sky130_fd_pr__res_xhigh_po_0p35 l=1.9
XCdet det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRfilter1_rep peak_rep middle_rep vss sky130_fd_pr__res_xhigh_po_0p35 l=1.9
XCmiddle_rep middle_rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRfilter2_rep middle_rep rep vss sky130_fd_pr__res_xhigh_po_0p35 l=1.9
XCrep rep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cwire_det det vss 3f   ; 50 um to the comparator
Cwire_rep rep vss 3f

* CLEAR ONE-SHOT
* The delay uses a MOS gate capacitor, not a MIM, because its corner spread is
* smaller and ss gives thicker oxide while the poly resistor reads high. The RC
* node is read by a pfet-heavy inverter that trips near the top of the ramp, so
* slow transistors also trip earlier.
XRdelay clear delay vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4                   ; 37 kohm
XCdelay vss delay vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; about 200 fF
XMlate_p late_n delay vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlate_n late_n delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpulse_p1 pulse_n clear vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulse_p2 pulse_n late_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulse_n1 pulse_n clear pulse_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulse_n2 pulse_stack late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrive_p discharge pulse_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrive_n discharge pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* RESET LEVEL
* The pulse pulls the hold to a level just below the replica's instead of to ground. From ground
* the follower needed about 30 ns to come back within a few millivolts, so the first two codes
* after a capture were judged low and the loop locked one code late. The reset follower is three
* replica followers on the replica's tap, so it tracks the replica over process and temperature.
* About 0.25 mA through its sink, four times the replica's density, sets it some 15 to 25 mV below
* the replica, deep enough that a port still falling from the previous code does not leave det above
* rep at the first strobe. The follower's current is drawn only during the pulse.
XMfollow_reset1 vdd18 gate_rep_bias reset_level reset_level sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfollow_reset2 vdd18 gate_rep_bias reset_level reset_level sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfollow_reset3 vdd18 gate_rep_bias reset_level reset_level sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdeep_reset vss reset_level sky130_fd_pr__model__parasitic__diode_ps2dn area=180 perim=54   ; one deep n-well for the three, about 13.4 um square
XRreset_sink reset_level reset_sink vss sky130_fd_pr__res_high_po_0p69 l=5   ; 2.9 kohm
XMreset_sink reset_sink discharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DISCHARGE
* A retrigger can leave the port 3 dB below the level that the node holds, so the pulse must pull
* the node down by a few hundred millivolts as well as lift it from a low level.
XMreset_switch peak discharge reset_level vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; a third of the old width, since it moves the node by tens of millivolts, not 0.8 V

* OPERATING POINT
* Nodes reached only through res_xhigh_po or gates can settle on a false operating point far beyond
* the rails, so each starts from its expected value at vref = 1.64 V.
.nodeset v(gate_rep_bias)=1.48 v(gate_det_bias)=0.98 v(gate_rep)=1.48 v(gate_det)=0.98
.nodeset v(bias_gate)=0.6 v(peak)=0.5 v(middle)=0.5 v(det)=0.5
.nodeset v(peak_rep)=0.8 v(middle_rep)=0.8 v(rep)=0.8 v(delay)=0
.nodeset v(reset_level)=1.3 v(reset_sink)=1.3

.ends peak_detector
