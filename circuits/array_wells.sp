* array_wells
.subckt array_wells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well vss

* The kit's extraction gives the switch pairs' wells no junction device, so the p-well to deep
* n-well and deep n-well to substrate junctions of each pair stand here, on the drawn block's body
* and well ports, in every simulation of the schematic and of the extracted array.
* Areas follow the drawing. The p-well is the n-well ring's opening, 1.03 um inside the deep n-well,
* and the deep n-well junction takes the ring's outer edge, 0.4 um outside it.
* The extraction already holds 120 aF/um^2 of p-well over deep n-well and of deep n-well to
* substrate, both linear. So pw2dn keeps 69 % of its area (the kit's 0.38 fF/um^2 less those
* 0.12) and all its perimeter, and ps2dn, whose kit bottom is only 0.08 fF/um^2, keeps its perimeter
* and a token 1 um^2, so that both still conduct forward and carry nonlinear charge.

* BIT 0
XD0PW bit0_body bit0_well sky130_fd_pr__model__parasitic__diode_pw2dn area=329 perim=90.8
XD0DN vss bit0_well sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=102.2

* BIT 1
XD1PW bit1_body bit1_well sky130_fd_pr__model__parasitic__diode_pw2dn area=593 perim=137.6
XD1DN vss bit1_well sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=149.1

* BIT 2
XD2PW bit2_body bit2_well sky130_fd_pr__model__parasitic__diode_pw2dn area=1121 perim=230.7
XD2DN vss bit2_well sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=242.2
.ends array_wells
