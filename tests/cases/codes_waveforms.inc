* Synthetic codes-bench waveforms with a known answer. The port steps through 10.0, 10.6, 11.0, 11.5,
* 12.2, 12.5, 13.0 and 13.3 dBm, with a 0.5 dB bump just after the 3 to 4 carry, second and third
* harmonics at -35 and -40 dBc, 20 mA from the store, and drain peaks of 9 V at the burst start and
* 8 V later. In the array one gate and one drain carry large swings, named by the including case,
* which also drives the port.
.param w0=5.749114556e9
Vstore vstore 0 2.3
Rstore vstore 0 115
Vdrain_amplitude drain_amplitude 0 pwl(0 0 10n 0 10.1n 6.7 35n 6.7 35.1n 5.7)
Bdrain drain 0 V = 2.3 + v(drain_amplitude)*sin(w0*time)
Vsec sec 0 0
Vout out 0 0

Vamplitude amplitude 0 pwl(0 1.0 80n 1.0 80.1n 1.07152 120n 1.07152 120.1n 1.12202 160n 1.12202
+ 160.1n 1.18850 200n 1.18850 200.1n 1.36221 203n 1.36221 203.1n 1.28825 240n 1.28825 240.1n 1.33352
+ 280n 1.33352 280.1n 1.41254 320n 1.41254 320.1n 1.46218 360n 1.46218)

.subckt fake_bit upper middle lower gate_upper gate_lower body_upper body_lower well upper_swing=0.1 gate_swing=0.1
Bupper upper 0 V = {upper_swing}*sin(w0*time)
Vmiddle middle 0 0
Blower lower 0 V = 0.1*sin(w0*time)
Bgate_upper gate_upper 0 V = 0.1*sin(w0*time)
Bgate_lower gate_lower 0 V = {gate_swing}*sin(w0*time)
Vbody_upper body_upper 0 0
Vbody_lower body_lower 0 0
Vwell well 0 0.7
.ends

.subckt fake_array
Xbit0 bit0_upper bit0_middle bit0_lower bit0_gate_upper bit0_gate_lower bit0_body_upper bit0_body_lower bit0_well fake_bit upper_swing={bit0_upper} gate_swing={bit0_gate}
Xbit1 bit1_upper bit1_middle bit1_lower bit1_gate_upper bit1_gate_lower bit1_body_upper bit1_body_lower bit1_well fake_bit upper_swing={bit1_upper} gate_swing={bit1_gate}
Xbit2 bit2_upper bit2_middle bit2_lower bit2_gate_upper bit2_gate_lower bit2_body_upper bit2_body_lower bit2_well fake_bit upper_swing={bit2_upper} gate_swing={bit2_gate}
.ends
Xarray fake_array

.tran 25p 360n 0 25p
