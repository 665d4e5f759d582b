* codes measurement against known waveforms, largest array swing on bit 0's drain and bit 1's gate
* expect-count port_dbm 8
* expect port_dbm#1 10.0 0.02
* expect port_dbm#2 10.6 0.02
* expect port_dbm#5 12.2 0.02
* expect port_dbm#8 13.3 0.02
* expect h2_dbc -35.0 0.1
* expect h3_dbc -40.0 0.5
* expect vstore_ma 20.0 0.01
* expect-count drain_peak_v 9
* expect drain_peak_v#1 9.0 0.02
* expect drain_peak_v#3 8.0 0.02
* expect max_step_db 0.7 0.03
* expect min_step_db 0.3 0.03
* expect lock_step_db 0.7 0.03
* expect bottom_dbm 10.0 0.02
* expect top_dbm 13.3 0.02
* expect carry_overshoot_db 0.5 0.02
* expect array_device_v 1.5 0.01
* expect switch_off_v#1 1.1 0.01
* expect switch_off_v#2 0.1 0.01
* expect switch_off_v#4 0.1 0.01
* expect switch_off_v#5 1.1 0.01
* expect switch_off_v#8 0 0.001
.param bit0_upper=1.1 bit0_gate=0.1 bit1_upper=0.1 bit1_gate=1.5 bit2_upper=0.1 bit2_gate=0.1
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
