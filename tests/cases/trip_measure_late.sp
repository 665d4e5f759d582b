* trip measurement on a rising crossing at the last strobe, 14, outside 0.5 dB, with the worst latch
* delay first. As in trip_measure_known, strobes 13 and 14 read 12.486 and 12.604 dBm, so the trip
* reads 0.895 dB high.
* expect trip_error_db 0.8952 0.005
* expect trip_ok 0 0
* expect latch_ns 1.31 0.03
* expect op_ok 1 0
.param trip=14 fall_delay=1.3n rise_delay=0.5n kick_early=-0.004 kick_late=0.002 low=0
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=70n low_amplitude=1.1 high_amplitude=1.5
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
