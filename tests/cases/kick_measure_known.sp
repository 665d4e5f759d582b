* kick measurement on a rising crossing at strobe 10: det minus rep moves 4 mV from its baseline
* just before strobe 10. det follows the port at 50 mV a dB, but the port power at the last strobe
* (330 ns) is read over the ten carrier periods before it, on average 5.46 ns behind, which puts
* 1.179 dB between the first and last strobes where det saw 1.204 dB: the slope reads 51.06 mV a dB
* and the kick 4/51.06 = 0.0783 dB.
* expect kick_error_db 0.0783 0.001
* expect slope_mv_db 51.06 0.1
* expect op_ok 1 0
* expect gate_overshoot_v 0 0.001
.param trip=10 fall_delay=0.5n rise_delay=1.3n kick_early=0.002 kick_late=-0.004 low=0
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=90n low_amplitude=1.1 high_amplitude=1.4
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/kick.measure
.end
