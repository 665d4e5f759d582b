* lock measurement when the relock after the droop picks a lower code
* expect lock_code#3 2 0
* expect locked 0 0
.param code3=2 second_lock=1 idle_lock=0 well_start=0.7
.include $ROOT/tests/cases/lock_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(2*pi*915e6*time) + 0.3*sin(6*pi*915e6*time + 0.5))
Rant ant 0 50
.include $ROOT/benches/lock.measure
.end
