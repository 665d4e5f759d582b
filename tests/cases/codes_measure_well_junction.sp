* codes measurement with the largest junction in a deep n-well
* Bit 0's upper drain to body reaches 1.4 V as in the known case, but bit 2's deep n-well swings to
* 1.6 V above the substrate while its body sits at -0.3 V, so its p-well to deep n-well junction
* holds 1.9 V, and the junction and device figures both read it at bit 2.
* expect op_ok 1 0
* expect array_junction_v 1.9 0.01
* expect array_device_v 1.9 0.01
* expect array_device_bit 2 0
* expect switch_forward_v 0.8 0.01
* expect well_forward_v -0.4 0.01
.param carry0=151.5n carry1=150n code2_rise=152n code2_fall=270n
.param bit0_drain=1.1 bit0_gate=0.1 bit0_body=-0.3 bit0_well=0.7 bit0_well_swing=0.2 bit0_gate_start=0
.param bit1_drain=0.1 bit1_gate=1.5 bit1_body=-0.05 bit1_well=0.7 bit1_well_swing=0.2
.param bit2_drain=0.1 bit2_gate=0.1 bit2_body=-0.3 bit2_well=1.0 bit2_well_swing=0.6
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
