* trip measurement on a rising crossing at strobe 6, the trip midway between strobes 5 and 6. The
* port power over the ten carrier periods before each strobe, centred 5.46 ns before it, reads 11.481
* and 11.614 dBm on the ramp from 1.1 to 1.5 V, so the trip reads 11.547 dBm, 0.103 dB low.
* expect trip_error_db -0.1026 0.005
* expect trip_ok 1 0
* expect latch_ns 1.31 0.03
* expect op_ok 1 0
.param trip=6 fall_delay=0.5n rise_delay=1.3n kick_early=0.002 kick_late=-0.004 low=0
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=70n low_amplitude=1.1 high_amplitude=1.5
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
