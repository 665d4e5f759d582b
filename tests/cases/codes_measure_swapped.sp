* codes measurement with the worst cases moved to other bits and junctions
* The largest array voltage is bit 0's lower gate to body, the largest off switch is bit 2, bit 1's
* p-well is 0.25 V forward to its deep n-well, and code0 leads code1 at the 3 to 4 carry.
* expect op_ok 1 0
* expect array_device_v 1.55 0.01
* expect array_device_bit 0 0
* expect array_device_pair 7 0
* expect switch_off_v#1 1.1 0.01
* expect switch_off_v#4 1.1 0.01
* expect switch_off_v#5 0.1 0.01
* expect switch_off_v#8 0 0.001
* expect well_forward_v 0.25 0.01
* expect settling_ns#4 12.1 0.35
.param carry0=150n carry1=151.5n code2_rise=152n code2_fall=270n
.param bit0_drain=0.1 bit0_gate=1.5 bit0_body=-0.05 bit0_well=0.7 bit0_well_swing=0.2 bit0_gate_start=0
.param bit1_drain=0.1 bit1_gate=0.1 bit1_body=0.3 bit1_well=0.6 bit1_well_swing=0.55
.param bit2_drain=1.1 bit2_gate=0.1 bit2_body=-0.3 bit2_well=0.7 bit2_well_swing=0.2
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
