* kick measurement when the first strobe already reports reached, so no crossing anchors the window
* expect kick_error_db 99 0
.param trip=10 fall_delay=0.5n rise_delay=0.5n kick_early=0 kick_late=0 low=1.8
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=90n low_amplitude=1.1 high_amplitude=1.4
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/kick.measure
.end
