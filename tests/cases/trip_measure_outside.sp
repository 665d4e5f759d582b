* trip measurement with the first report below target at 250n
* expect trip_error_db 0.8122 0.005
* expect trip_ok 0 0
.param strobe=250n falls=1
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
