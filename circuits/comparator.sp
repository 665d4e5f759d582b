* comparator
.subckt comparator inp inn clk reached vdd18 vss

* PREAMPLIFIER BIAS
XRbias vdd18 bias vss sky130_fd_pr__res_xhigh_po_0p35 l=10   ; about 18 uA, doubled into the tail
XMbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_pre1 tail_pre bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_pre2 tail_pre bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbias bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PREAMPLIFIER
* A resistively loaded cascoded pair, always on, keeps the StrongARM's kick off det and rep. The
* strobe pulls pre_p and pre_n down by about 0.6 V, and without the cascodes that step reached det
* through the pair's gate-drain overlap.
* At each precharge the StrongARM's tail rises by about 1.4 V and bootstraps pre_p and pre_n through
* its input pair's gate capacitance. On 63 kohm loads alone they rose to 3.0 V, above the rail. Each
* output now carries about 170 fF, which takes the kick down by the ratio of that to the input
* gate's 20 fF or so. The loads are a quarter of the old ones at four times the current, which keeps
* their drop of about 0.2 V, and the outputs settle with a time constant of about 3 ns. The loads
* keep the old ones' area for matching. Over 30 mismatch samples at slow_cold the trip spread with a
* sigma of about 0.1 dB with these loads, with loads 0.69 um wide, and with the old preamplifier
* alike, so the spread is mostly the detector's.
XMpre_inp cascode_n inp tail_pre vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; W*L = 8 um2 for offset
XMpre_inn cascode_p inn tail_pre vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcascode_n pre_n vdd18 cascode_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcascode_p pre_p vdd18 cascode_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRload_p vdd18 pre_p vss sky130_fd_pr__res_xhigh_po_1p41 l=10.2   ; about 15 kohm, 0.2 V drop at tt, 14 um2 for matching
XRload_n vdd18 pre_n vss sky130_fd_pr__res_xhigh_po_1p41 l=10.2
XCpre_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9   ; about 170 fF against the StrongARM gate's kick
XCpre_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Cwire_inp inp vss 2f   ; 40 um from the detector
Cwire_inn inn vss 2f

* STRONGARM
* Precharged while clk is low, evaluated from its rising edge. pre_p rises when inp is above inn.
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinput_p drain_p pre_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; W*L = 4 um2
XMinput_n drain_n pre_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcross_np out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_nn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_pp out_p out_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_pn out_n out_p vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_clk clk vss 3f   ; 60 um clock route

* PRECHARGE
XMreset_dp drain_p clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_dn drain_n clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_op out_p clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_on out_n clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Equal loads on both StrongARM outputs. Driving the latch directly gave a
* 4 mV offset from the latch state.
XMwin_pp win_p out_p vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwin_pn win_p out_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMwin_np win_n out_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwin_nn win_n out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SR LATCH
* win_p high means inp > inn.
XMset_n1 held_b win_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMset_n2 held_b reached vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMset_p1 set_stack win_p vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_p2 held_b reached set_stack vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclr_n1 reached win_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMclr_n2 reached held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMclr_p1 clr_stack win_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclr_p2 reached held_b clr_stack vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OPERATING POINT
* bias, pre_p and pre_n hang from the rail on res_xhigh_po, whose false operating point can sit far
* beyond the rails.
.nodeset v(bias)=0.6 v(tail_pre)=0.25 v(pre_p)=1.5 v(pre_n)=1.5

.ends comparator
