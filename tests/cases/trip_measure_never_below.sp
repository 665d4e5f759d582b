* trip measurement when the latch never reports below target
* expect trip_error_db 99 0
* expect trip_ok 0 0
* may-fail below
.param strobe=410n falls=0
.include $ROOT/tests/cases/trip_waveforms.inc
.include $ROOT/benches/trip.measure
.end
