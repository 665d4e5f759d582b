* trip measurement on a rising crossing at strobe 10, the trip midway between strobes 9 and 10
* expect trip_error_db 0.1192 0.005
* expect trip_ok 1 0
* expect latch_ns 1.31 0.03
* expect kick_error_db 0.0791 0.002
* expect slope_mv_db 50 1
* expect op_ok 1 0
.param trip=10 fall_delay=0.5n rise_delay=1.3n kick_early=0.002 kick_late=-0.004 low=0
.param node_level=1.0 gate_det_level=1.0
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
