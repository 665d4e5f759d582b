* lock measurement on a deck whose port node is missing
* expect-error
.param code3=3 second_lock=1 idle_lock=0 well_start=0.7
.include $ROOT/tests/cases/lock_waveforms.inc
.include $ROOT/benches/lock.measure
.end
