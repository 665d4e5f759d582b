* operating-point check of the kick bench with every checked node 0.3 V below vss
* expect op_ok 0 0
* expect gate_overshoot_v 0.3 0.001
.param trip=10 fall_delay=0.5n rise_delay=0.5n kick_early=0 kick_late=0 low=0
.param node_level=-0.3 gate_det_level=1.0 pre_kick=0
.param first_edge=90n low_amplitude=1.1 high_amplitude=1.4
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/kick.measure
.end
