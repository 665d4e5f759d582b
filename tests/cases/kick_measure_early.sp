* kick measurement with the larger kick two strobes before the crossing at strobe 6, which the
* window from three strobes before the crossing to one after it must catch (4 mV at 51.06 mV a dB,
* as in kick_measure_known)
* expect kick_error_db 0.0783 0.001
* expect op_ok 1 0
.param trip=6 fall_delay=0.5n rise_delay=0.5n kick_early=-0.004 kick_late=0.002 low=0
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=90n low_amplitude=1.1 high_amplitude=1.4
.include $ROOT/tests/cases/trip_port.inc
.include $ROOT/tests/cases/trip_copy.inc
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/kick.measure
.end
