* peak_detector
.subckt peak_detector ant vref clear det rep vdd18 vss

* BIAS CURRENT
XRbias vdd18 bias_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=8.6      ; about 18 uA at 1.8 V
XMbias bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; mirror unit, long for matching
XCbias bias_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds the mirror gate when the discharge switch kicks it
Cwire_bias bias_gate vss 3f   ; about 60 um of route to the mirrors

* REFERENCE LADDER
* Each follower gate returns to its own tap through a resistor that carries no current, so only the
* ladder ratio sets the trip. Taps are 18.62 and 12 of 20.62 units of 0.7 kohm (about 114 uA from
* vref), drawn as three resistors of 2, 6.62 and 12 units, the middle one trimmed to centre the trip
* at tt and slow_cold in the trip bench. The detector gate rectifies part of the port swing
* into its tap, and a stiff ladder lets the tap recover within a nanosecond after a power step. A
* 7 kohm ladder with 3.3 pF taps has a time constant near 100 ns.
XRladder_top    vref          gate_rep_bias vss sky130_fd_pr__res_high_po_5p73 l=25     ; 2 units
XRladder_middle gate_rep_bias gate_det_bias vss sky130_fd_pr__res_high_po_5p73 l=82.7   ; 6.62 units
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
* The sinks carry three times the first cut's current. Near its settled level the hold recovers
* with a time constant of the hold capacitance over the follower's average transconductance, and
* at 6 uA that was 10 to 17 ns, so the first strobe after a reset still read the previous level.
XChold peak vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; about 1 pF
XChold_rep peak_rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMsink peak bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Ten units put the replica near the follower's peak current density.
XMsink_rep1 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep2 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep3 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep4 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep5 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep6 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep7 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep8 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep9 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_rep10 peak_rep bias_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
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

* CLEAR BUFFER
* clear is high from the trigger's rise to the capture edge, while the code lines already sit at 0,
* so the reset follows it directly. The port has 12 to 14 ns to fall before the hold is released,
* and the hold and the preamplifier 16 to 18 ns to move off the trip before the first strobe.
XMpulse_p pulse_n clear vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulse_n pulse_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdrive_p discharge pulse_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrive_n discharge pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* RESET
* The reset ties the hold to the replica's hold, which is the trip level itself, so after a capture
* or a restart the hold starts at the trip and moves toward the new port level from there, and its
* first reading is on the right side of the trip however far it has come. The replica follower
* carries 180 uA and takes back the hold's charge within a nanosecond of the reset's end.
* A retrigger can leave the port 3 dB below the level that the hold holds, so the switch must pull
* the hold down by about 150 mV within the reset.
XMreset_switch peak discharge peak_rep vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The switch leaves about -2 mV on the hold as it opens, which the hold only regains with its slow
* time constant. A dummy, turned on after the switch opens, returns that charge. Its width was
* set in transient runs at slow_hot, not from the usual half width, because the switch turns off
* early in its gate's fall.
XMdummy_drive_p discharge_n discharge vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdummy_drive_n discharge_n discharge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdummy peak discharge_n peak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FILTER RESET
* The reset also ties both ripple filters together, so det minus rep is zero from the rise of
* clear. The comparator's preamplifier then forgets the previous code's level for the whole reset,
* not only from when det has followed the hold down. Both sides see the same switch, so its
* charge lands as common mode.
XMshort_middle middle discharge middle_rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshort_det det discharge rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OPERATING POINT
* Nodes reached only through res_xhigh_po or gates can settle on a false operating point far beyond
* the rails, so each starts from its expected value at vref = 1.64 V.
.nodeset v(gate_rep_bias)=1.48 v(gate_det_bias)=0.98 v(gate_rep)=1.48 v(gate_det)=0.98
.nodeset v(bias_gate)=0.6 v(peak)=0.5 v(middle)=0.5 v(det)=0.5
.nodeset v(peak_rep)=0.8 v(middle_rep)=0.8 v(rep)=0.8

.ends peak_detector
