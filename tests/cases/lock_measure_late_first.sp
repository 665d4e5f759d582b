* lock measurement with a late first search and an on-time second
* expect late_codes#1 1 0
* expect late_codes#2 0 0
* expect late_codes#3 0 0
.param code3=3 second_lock=1 idle_lock=0 well_start=0.7
.include $ROOT/tests/cases/lock_waveforms.inc
Vstair stair 0 pwl(0 0 120n 0 120.1n 0.6614 140n 0.6614 140.1n 0.6614 160n 0.6614 160.1n 0.6614
+180n 0.6614 180.1n 0.6614 200n 0.6614 200.1n 0.8032 220n 0.8032 220.1n 0.8032 240n 0.8032
+240.1n 0 420n 0 420.1n 0.6614 440n 0.6614 440.1n 0.7303 460n 0.7303 460.1n 0.6614 480n 0.6614
+480.1n 0.8032 500n 0.8032 500.1n 0 840n 0 840.1n 0.6614 860n 0.6614 860.1n 0.6614 880n 0.6614
+880.1n 0.6614 900n 0.6614 900.1n 0.8032 920n 0.8032 920.1n 0)
Bant ant 0 V = (v(amplitude) + v(stair))*sin(2*pi*915e6*time)
Rant ant 0 50
.include $ROOT/benches/lock.measure
.end
