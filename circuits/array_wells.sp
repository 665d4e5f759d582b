* array_wells
.subckt array_wells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well vss

* The kit's extraction gives the switch pairs' wells no junction device, so the p-well to deep
* n-well and deep n-well to substrate junctions of each pair stand here, on the drawn block's body
* and well ports, in every simulation of the schematic and of the extracted array.
* Well diodes follow the drawn wells: the p-well is the n-well ring's opening around both devices and
* their tap ring, and the deep n-well reaches 1.03 um beyond that opening under the ring, which
* overhangs it by 0.4 um. The deep n-well junction takes the ring's outer edge.

* BIT 0
XD0PW bit0_body bit0_well sky130_fd_pr__model__parasitic__diode_pw2dn area=404 perim=80.4
XD0DN vss bit0_well sky130_fd_pr__model__parasitic__diode_ps2dn area=528 perim=91.9

* BIT 1
XD1PW bit1_body bit1_well sky130_fd_pr__model__parasitic__diode_pw2dn area=757 perim=110.1
XD1DN vss bit1_well sky130_fd_pr__model__parasitic__diode_ps2dn area=923 perim=121.5

* BIT 2
XD2PW bit2_body bit2_well sky130_fd_pr__model__parasitic__diode_pw2dn area=1452 perim=152.4
XD2DN vss bit2_well sky130_fd_pr__model__parasitic__diode_ps2dn area=1678 perim=163.8
.ends array_wells
