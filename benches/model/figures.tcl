proc ns {seconds} {
    return [format %.3fn [expr {$seconds*1e9}]]
}

proc value {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        fail "the run printed no value of $name"
    }
    return $number
}

# REPLAY LOCKS
proc locks {log} {
    set found {}
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "lock"} {
            if {[lindex $line 3] eq "none"} {
                fail "the model did not lock after the trigger at [ns [lindex $line 2]]s"
            }
            lassign $line - index trigger_time lock_time clocks code power supply
            if {$index != [llength $found]} {
                fail "the lock line of trigger [llength $found] is missing"
            }
            if {![string is double -strict $power] || $power <= 0} {
                fail "no port power after the trigger at [ns $trigger_time]s"
            }
            lappend found [list $trigger_time $clocks $code [expr {10*log10($power)}] $supply]
        }
    }
    return $found
}

proc burst_locks {log} {
    set burst [locks $log]
    if {[llength $burst] < 5} {
        fail "the burst held only [llength $burst] triggers"
    }
    return $burst
}

proc single_lock {log} {
    set found [locks $log]
    if {[llength $found] != 1} {
        fail "the model's lock at 2.3 V gave [llength $found] locks"
    }
    return [lindex $found 0]
}

# BURST FIGURE
proc burst_report {burst} {
    set lines [list "Burst replay on the envelope model (1 uF from 2.6 V, trigger every 3 us)"]
    lappend lines [format "  %10s %8s %7s %5s %10s" trigger_us vstore clocks code port_dbm]
    set burst_error 0.0
    foreach lock $burst {
        lassign $lock trigger_time clocks code dbm supply
        lappend lines [format "  %10.3f %8.3f %7.2f %5d %10.3f" [expr {$trigger_time*1e6}] $supply $clocks $code $dbm]
        set burst_error [expr {max($burst_error, abs($dbm - 12))}]
    }
    lappend lines "Worst locked power against 12 dBm over the burst, from the envelope model:"
    lappend lines [format "burst_error_db = %.4f" $burst_error]
    return [join $lines \n]
}

# AGREEMENT FIGURE
proc agreement_report {model_dbm log} {
    set transistor_dbm [value $log transistor_dbm]
    set transistor_code [value $log transistor_code]
    set transistor_clocks [value $log transistor_clocks]
    set lines [list [format "Whole circuit on transistors at 2.3 V, trigger at 110 ns: code %d, %.2f clocks, %.3f dBm" \
        [expr {int($transistor_code)}] $transistor_clocks $transistor_dbm]]
    lappend lines "Locked power of the envelope model against the transistors at 2.3 V, tt:"
    lappend lines [format "lock_error_db = %.4f" [expr {abs($model_dbm - $transistor_dbm)}]]
    return [join $lines \n]
}
