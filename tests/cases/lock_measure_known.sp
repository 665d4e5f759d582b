* lock measurement against known waveforms
* expect lock_clocks#1 7.0 0.02
* expect lock_clocks#2 6.5 0.02
* expect lock_clocks#3 8.0 0.02
* expect lock_code#1 5 0
* expect lock_code#2 3 0
* expect lock_code#3 4 0
* expect droop_pout_dbm 11.0 0.02
* expect pout_dbm 12.0 0.02
* expect-count pout_dbm 1
* expect relock_pout_dbm 10.0 0.02
* expect retrigger_dbm 3.98 0.02
* expect drain_eff_pct 17.23 0.05
* expect-count drain_eff_pct 1
* expect supply_mw 101.0 0.1
* expect locked 1 0
* expect idle_ok 1 0
* expect op_ok 1 0
.param code3=4 second_lock=1 idle_lock=0 well_start=0.7
.include $ROOT/tests/cases/lock_waveforms.inc
Bant ant 0 V = v(amplitude)*(sin(2*pi*915e6*time) + 0.3*sin(6*pi*915e6*time + 0.5))
Rant ant 0 50
.include $ROOT/benches/lock.measure
.end
