* Synthetic lock-bench waveforms with a known answer. Three locks at 7, 6.5 and 8 clocks after
* their triggers (the third after a restart at 770 ns), codes 5, 3 and {code3}, amplitudes for 11,
* 12 and 10 dBm in the three windows, 40 mA from a 2.3 V store and 5 mA from a 1.8 V rail. With
* second_lock = 0 the second search never locks, and with idle_lock = 1 locked rises again at
* 1050 ns, while rf_en is low. Inner nodes start at mid-rail, except bit 1's well, which starts at
* {well_start} and moves to 0.7 V after 1 ns.
Vstore vstore 0 2.3
Rstore vstore 0 57.5
Vrail vdd18 0 1.8
Rrail vdd18 0 360

Vtrigger trigger 0 pwl(0 0 110n 0 110.2n 1.8 130n 1.8 130.2n 0 370n 0 370.2n 1.8 390n 1.8 390.2n 0
+ 710n 0 710.2n 1.8 730n 1.8 730.2n 0 770n 0 770.2n 1.8 790n 1.8 790.2n 0 1010n 0 1010.2n 1.8 1030n 1.8 1030.2n 0)
Vlocked locked 0 pwl(0 0 250n 0 250.2n 1.8 380n 1.8 380.2n 0 500n 0 500.2n {1.8*second_lock}
+ 710n {1.8*second_lock} 710.2n 0 930n 0 930.2n 1.8 990n 1.8 990.2n 0 1050n 0 1050.2n {1.8*idle_lock})
Vcode0 code0 0 pwl(0 0 250n 0 250.2n 1.8 380n 1.8 380.2n 0 500n 0 500.2n 1.8 710n 1.8 710.2n 0
+ 930n 0 930.2n {1.8*(code3-2*floor(code3/2))} 990n {1.8*(code3-2*floor(code3/2))} 990.2n 0)
Vcode1 code1 0 pwl(0 0 500n 0 500.2n 1.8 710n 1.8 710.2n 0
+ 930n 0 930.2n {1.8*floor((code3-4*floor(code3/4))/2)} 990n {1.8*floor((code3-4*floor(code3/4))/2)} 990.2n 0)
Vcode2 code2 0 pwl(0 0 250n 0 250.2n 1.8 380n 1.8 380.2n 0
+ 930n 0 930.2n {1.8*floor(code3/4)} 990n {1.8*floor(code3/4)} 990.2n 0)

Vamplitude amplitude 0 pwl(0 0.5 255n 0.5 255.1n 1.12202 280n 1.12202 280.1n 0.5
+ 505n 0.5 505.1n 1.25893 560n 1.25893 560.1n 0.5 935n 0.5 935.1n 1.0 980n 1.0 980.1n 0.5)

* INNER NODES
.subckt fake_array bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well well_start=0.7
Vdrain_bias drain_bias 0 0.3
Vwell_bias well_bias 0 0.72
Vbit0_drain bit0_drain 0 0.3
Vbit0_middle bit0_middle 0 0.3
Vbit0_gate_upper bit0_gate_upper 0 0
Vbit0_gate_lower bit0_gate_lower 0 0
Vbit0_body bit0_body 0 0
Vbit0_well bit0_well 0 0.72
Vbit1_drain bit1_drain 0 0.3
Vbit1_middle bit1_middle 0 0.3
Vbit1_gate_upper bit1_gate_upper 0 0
Vbit1_gate_lower bit1_gate_lower 0 0
Vbit1_body bit1_body 0 0
Vbit1_well bit1_well 0 pwl(0 {well_start} 1n {well_start} 1.1n 0.7)
Vbit2_drain bit2_drain 0 0.3
Vbit2_middle bit2_middle 0 0.3
Vbit2_gate_upper bit2_gate_upper 0 0
Vbit2_gate_lower bit2_gate_lower 0 0
Vbit2_body bit2_body 0 0
Vbit2_well bit2_well 0 0.72
.ends

.subckt fake_detector
Vgate_det_bias gate_det_bias 0 0.98
Vgate_rep_bias gate_rep_bias 0 1.48
Vgate_det gate_det 0 0.98
Vgate_rep gate_rep 0 1.48
Vbias_gate bias_gate 0 0.6
Vpeak peak 0 0.5
Vpeak_rep peak_rep 0 0.8
Vmiddle middle 0 0.5
Vmiddle_rep middle_rep 0 0.8
.ends

.subckt fake_comparator
Vbias bias 0 0.6
Vtail_pre tail_pre 0 0.25
Vpre_p pre_p 0 1.5
Vpre_n pre_n 0 1.5
.ends

.subckt fake_stage
Vshunt_mid shunt_mid 0 0
.ends

.subckt fake_dut well_start=0.7
Xarray bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well fake_array well_start={well_start}
Xdetector fake_detector
Xcomparator fake_comparator
Xstage fake_stage
Vdet det 0 0.5
Vrep rep 0 0.8
.ends
Xdut fake_dut well_start={well_start}

.tran 50p 1060n 0 50p
