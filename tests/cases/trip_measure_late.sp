* trip measurement on a rising crossing at strobe 16, outside 0.5 dB, with the worst latch delay and kick first
* expect trip_error_db 0.6802 0.005
* expect trip_ok 0 0
* expect latch_ns 1.31 0.03
* expect kick_error_db 0.0791 0.002
* expect op_ok 1 0
.param trip=16 fall_delay=1.3n rise_delay=0.5n kick_early=-0.004 kick_late=0.002 low=0
.param node_level=1.0 gate_det_level=1.0
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
