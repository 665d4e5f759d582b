* predriver
.subckt predriver in enable out vdd18 vss

* GATE
* A NAND with enable: rf_en low holds the output low, so the switch stays off between bursts.
XMnand_pa nand_out in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnand_pb nand_out enable vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnand_na nand_out in nand_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnand_nb nand_stack enable vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAPER
* Fan-out of about 4 a stage into the 600 um switch (about 1 pF of gate), with p/n of 2.5 for equal edges
XMstage1_p stage1 nand_out vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMstage1_n stage1 nand_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstage2_p stage2 stage1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=48 ps=60
XMstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=20.6 ps=31
XMstage3_p out stage2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=170 ps=180
XMstage3_n out stage2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68 ps=76

* WIRE LOADS
* out: 100 um of metal 2 to the switch gate bus at about 0.1 fF/um
Cwire_out out vss 10f
Cwire_stage2 stage2 vss 3f
.ends
