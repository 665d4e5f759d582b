* lock measurement whose run starts with a well node far above the rail
* expect op_ok 0 0
* expect locked 1 0
.param code3=4 second_lock=1 idle_lock=0 well_start=1e15
.include $ROOT/tests/cases/lock_waveforms.inc
Bant ant 0 V = v(amplitude)*sin(2*pi*915e6*time)
Rant ant 0 50
.include $ROOT/benches/lock.measure
.end
