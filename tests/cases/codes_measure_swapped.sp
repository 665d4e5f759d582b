* codes measurement with the largest array swings moved to bit 2's drain and bit 0's gate
* expect array_device_v 1.5 0.01
* expect switch_off_v#1 1.1 0.01
* expect switch_off_v#4 1.1 0.01
* expect switch_off_v#5 0.1 0.01
* expect switch_off_v#8 0 0.001
.param bit0_upper=0.1 bit0_gate=1.5 bit1_upper=0.1 bit1_gate=0.1 bit2_upper=1.1 bit2_gate=0.1
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
