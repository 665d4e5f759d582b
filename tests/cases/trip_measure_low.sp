* trip measurement with the first report below target at 610n
* expect trip_error_db -0.4532 0.005
* expect trip_ok 1 0
.param strobe=610n falls=1
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
