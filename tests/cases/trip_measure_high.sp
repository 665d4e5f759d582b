* trip measurement with the first report below target at 410n
* expect trip_error_db 0.2724 0.005
* expect trip_ok 1 0
.param strobe=410n falls=1
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
