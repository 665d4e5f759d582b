* trip measurement without the port waveform
* expect-error
.param trip=10 fall_delay=0.5n rise_delay=0.5n kick_early=0 kick_late=0 low=0
.param node_level=1.0 gate_det_level=1.0 pre_kick=0
.param first_edge=70n low_amplitude=1.1 high_amplitude=1.5
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
