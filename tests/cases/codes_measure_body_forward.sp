* codes measurement with a switch junction forward biased by its body
* Bit 0's drain swings only 0.1 V, and bit 2's body sits 0.5 V above vss, so bit 2's upper drain
* junction is the most forward biased at 0.6 V on the drain's troughs.
* expect op_ok 1 0
* expect-count switch_forward_v 8
* expect switch_forward_v 0.6 0.01
.param carry0=151.5n carry1=150n code2_rise=152n code2_fall=270n
.param bit0_drain=0.1 bit0_gate=0.1 bit0_body=0 bit0_well=0.7 bit0_well_swing=0.2 bit0_gate_start=0
.param bit1_drain=0.1 bit1_gate=1.5 bit1_body=-0.05 bit1_well=0.7 bit1_well_swing=0.2
.param bit2_drain=0.1 bit2_gate=0.1 bit2_body=0.5 bit2_well=1.4 bit2_well_swing=0.2
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
