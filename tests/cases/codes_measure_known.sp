* codes measurement against known waveforms
* The largest array voltage is bit 1's lower gate to body (1.55 V), the largest junction is bit 0's
* upper drain to body (1.4 V), bit 2's deep n-well dips 0.2 V
* below the substrate, and code1 leads code0 at the 3 to 4 carry.
* expect op_ok 1 0
* expect-count port_dbm 8
* expect port_dbm#1 10.0 0.02
* expect port_dbm#2 10.6 0.02
* expect port_dbm#5 12.2 0.02
* expect port_dbm#8 13.3 0.02
* expect h2_dbc -35.0 0.15
* expect h3_dbc -40.0 0.5
* expect vstore_ma 20.0 0.01
* expect array_pk 1.9 0.01
* expect-count drain_peak_v 9
* expect drain_peak_v#1 9.0 0.02
* expect drain_peak_v#3 8.0 0.02
* expect max_step_db 0.7 0.03
* expect min_step_db 0.3 0.03
* expect lock_step_db 0.7 0.03
* expect bottom_dbm 10.0 0.02
* expect top_dbm 13.3 0.02
* expect carry_overshoot_db 0.5 0.02
* expect-count array_device_v 8
* expect array_device_v 1.55 0.01
* expect array_device_bit 1 0
* expect array_device_pair 7 0
* expect-count array_junction_v 8
* expect array_junction_v 1.4 0.01
* expect switch_off_v#1 1.1 0.01
* expect switch_off_v#2 0.1 0.01
* expect switch_off_v#4 0.1 0.01
* expect switch_off_v#5 1.1 0.01
* expect switch_off_v#8 0 0.001
* expect-count well_forward_v 8
* expect switch_forward_v 0.8 0.01
* expect well_forward_v 0.2 0.01
* expect-count settling_ns 8
* expect settling_ns#1 5.1 0.35
* expect settling_ns#2 9.1 0.35
* expect settling_ns#3 3.1 0.35
* expect settling_ns#4 12.1 0.35
* expect settling_ns#5 7.1 0.35
* expect settling_ns#6 4.1 0.35
* expect settling_ns#7 10.1 0.35
* expect settling_ns#8 6.1 0.35
.param carry0=151.5n carry1=150n code2_rise=152n code2_fall=270n
.param bit0_drain=1.1 bit0_gate=0.1 bit0_body=-0.3 bit0_well=0.7 bit0_well_swing=0.2 bit0_gate_start=0
.param bit1_drain=0.1 bit1_gate=1.5 bit1_body=-0.05 bit1_well=0.7 bit1_well_swing=0.2
.param bit2_drain=0.1 bit2_gate=0.1 bit2_body=-0.3 bit2_well=0.1 bit2_well_swing=0.3
.include $ROOT/tests/cases/codes_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(w0*time) + 0.0177828*sin(2*w0*time + 0.7) + 0.01*sin(3*w0*time + 1.3))
Rant ant 0 50
.include $ROOT/benches/codes.measure
.end
