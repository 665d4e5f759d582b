package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests model]
file mkdir $work

# The bench's own procedures, with its exit turned into an error that a case can catch
source [file join $root benches model figures.tcl]
proc fail {message} {
    error "model bench failed: $message"
}

set passed 0
set failed 0

proc report {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name"
        foreach problem $problems {
            puts "     $problem"
        }
        incr failed
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures as signoff reads them from the command's output
proc printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc near {got value tolerance} {
    return [expr {[string is double -strict $got] && abs($got - $value) <= $tolerance}]
}

# LOG CASES
# A replay or lock log states what it expects in comment lines, which the bench's readers skip:
#   * expect NAME VALUE TOLERANCE   the figure printed under NAME
#   * expect-fail                   the bench must stop on this log
set logs [lsort [glob -nocomplain -directory $cases model_burst_*.log model_agreement_*.log]]
if {[llength $logs] == 0} {
    puts "no model log cases found"
    exit 1
}

foreach path $logs {
    set name [file rootname [file tail $path]]
    set text [read_text $path]
    if {[string match model_burst_* $name]} {
        set status [catch {burst_report [burst_locks $text]} output]
    } else {
        set status [catch {
            lassign [single_lock $text] - - - model_dbm
            agreement_report $model_dbm $text
        } output]
    }

    set problems {}
    set checks 0
    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect-fail} $line]} {
            incr checks
            if {$status == 0} {
                lappend problems "the bench accepted this log"
            }
        } elseif {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            incr checks
            if {$status != 0} {
                lappend problems "the bench stopped: $output"
                continue
            }
            set values [printed $output]
            if {![dict exists $values $figure]} {
                lappend problems "$figure not printed"
            } elseif {![near [dict get $values $figure] $value $tolerance]} {
                lappend problems "$figure = [dict get $values $figure], expected $value +/- $tolerance"
            }
        }
    }
    if {$checks == 0} {
        lappend problems "the case states no expectation"
    }
    report $name $problems
}

# SYNTHETIC CHAIN RUN
# A fit.dat and timing.dat that follow the envelope model's own equations with the parameters below,
# on the bench's schedule (model_fit_points.txt).
set frequency 915e6
set omega [expr {2*acos(-1)*$frequency}]
set step [expr {1/($frequency*44)}]
set network_parameters {2.7 15e-9 52 1.29e-12 0.056e-12 1.08}  ;# ratio l_leak r_loop c_fixed c_unit eta_drain
set det_offset 0.2
set det_gain 0.4
set rep_level 0.68
set hold_rep_level 0.45
set tau_filter 2e-9
set decay_rate 20e6   ;# V/s
set v_slope 0.05
set r_reset 350
set c_hold 1e-12
set delays {counter 2.3e-9 on 3.7e-9 off 2.75e-9 clear_rise 2.45e-9 clear_fall 2.46e-9}

proc network {ratio l_leak r_loop c_fixed c_unit eta_drain vstore code} {
    global omega
    set capacitance [expr {$c_fixed + $c_unit*$code}]
    set q [expr {(1/($omega*$capacitance) - $omega*$l_leak)/$r_loop}]
    set r_drain [expr {$ratio*$r_loop*(1 + $q*$q)}]
    set v_drain [expr {$vstore/(1 + 1.365*5.75/($eta_drain*$r_drain))}]
    set p_drain [expr {1.365*$v_drain*$v_drain/$r_drain}]
    return [list [expr {10*log10(25.0/$r_loop*$p_drain/1e-3)}] [expr {$p_drain/($eta_drain*$v_drain)}]]
}

# Port amplitude and supply current of one settled point. The power is offset by 0.02 dB at the
# outer supplies to keep the fit's least error above zero, where the simplex would not converge.
proc settled {supply code} {
    global network_parameters
    set current 0.0
    for {set i 0} {$i < 30} {incr i} {
        lassign [network {*}$network_parameters [expr {$supply - 0.1*$current}] $code] dbm current
    }
    set dbm [expr {$dbm + ($supply < 2.2 ? 0.02 : $supply > 2.4 ? -0.02 : 0.0)}]
    return [list [expr {sqrt(10**($dbm/10)*1e-3*100)}] $current $dbm]
}

# Samples of a logic line with 0.1 ns linear edges centred on the given times, as {time rising}
proc logic_line {transitions times} {
    set values {}
    set transitions [lsort -real -index 0 $transitions]
    set next 0
    set level 0.0
    foreach t $times {
        while {$next < [llength $transitions] && [lindex $transitions $next 0] + 0.05e-9 <= $t} {
            set level [expr {[lindex $transitions $next 1] ? 1.8 : 0.0}]
            incr next
        }
        set value $level
        if {$next < [llength $transitions]} {
            lassign [lindex $transitions $next] centre rising
            if {$t > $centre - 0.05e-9} {
                set fraction [expr {($t - $centre + 0.05e-9)/0.1e-9}]
                set value [expr {$rising ? 1.8*$fraction : 1.8*(1 - $fraction)}]
            }
        }
        lappend values $value
    }
    return $values
}

proc write_columns {path header columns} {
    set channel [open $path w]
    puts $channel $header
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.10e [lindex $column $i]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc write_fit_dat {path} {
    global step omega cases det_offset det_gain rep_level hold_rep_level tau_filter decay_rate v_slope \
        r_reset c_hold
    set entries {}
    foreach line [split [read_text [file join $cases model_fit_points.txt]] \n] {
        switch -- [lindex $line 0] {
            hold {lappend entries [lrange $line 1 end]}
            reset {
                lassign $line - supply from to
                lappend entries [list $supply 0 $from $to reset]
            }
        }
    }

    # Bits fall at the schedule's change and rise 1 ns later, as the bench drives them, and the port
    # and supply current step 1 ns after the first code line moves.
    set bits {{} {} {}}
    set clear {}
    set steps {}
    set code 0
    foreach entry $entries {
        lassign $entry supply new from to kind
        set edge ""
        for {set bit 0} {$bit < 3} {incr bit} {
            set was [expr {($code >> $bit) & 1}]
            set will [expr {($new >> $bit) & 1}]
            if {$was && !$will} {
                lset bits $bit end+1 [list [expr {$from + 0.05e-9}] 0]
                set edge [expr {$from + 0.05e-9}]
            }
        }
        for {set bit 0} {$bit < 3} {incr bit} {
            set was [expr {($code >> $bit) & 1}]
            set will [expr {($new >> $bit) & 1}]
            if {!$was && $will} {
                lset bits $bit end+1 [list [expr {$from + 1.05e-9}] 1]
                if {$edge eq ""} {
                    set edge [expr {$from + 1.05e-9}]
                }
            }
        }
        if {$kind eq "reset"} {
            lappend clear [list [expr {$from + 0.05e-9}] 1] [list [expr {$from + 13.05e-9}] 0]
        }
        lassign [settled $supply $new] amplitude current
        lappend steps [list [expr {$edge eq "" ? $from : $edge + 1e-9}] $amplitude $current]
        set code $new
    }

    set stop [expr {[lindex $entries end 3] + 5e-9}]
    set times {}
    for {set i 0} {$i*$step <= $stop} {incr i} {
        lappend times [expr {$i*$step}]
    }
    set count [llength $times]

    # PORT AND SUPPLY
    set ant {}
    set istore {}
    set amplitudes {}
    set next 0
    lassign [lindex $steps 0] - amplitude current
    foreach t $times {
        while {$next < [llength $steps] && [lindex $steps $next 0] <= $t} {
            lassign [lindex $steps $next] - amplitude current
            incr next
        }
        lappend ant [expr {$amplitude*sin($omega*$t)}]
        lappend istore [expr {-$current}]
        lappend amplitudes $amplitude
    }

    # HOLD AND DETECTOR
    # The hold obeys the model's equation against the one-period envelope, stepped at every point
    set cos_sum [list 0.0]
    set sin_sum [list 0.0]
    set running_cos 0.0
    set running_sin 0.0
    foreach t $times v $ant {
        set running_cos [expr {$running_cos + $v*cos($omega*$t)}]
        set running_sin [expr {$running_sin + $v*sin($omega*$t)}]
        lappend cos_sum $running_cos
        lappend sin_sum $running_sin
    }
    set clear_line [logic_line $clear $times]
    set tie_rate [expr {1/($r_reset*$c_hold)}]
    set h [expr {$det_offset + $det_gain*[lindex $amplitudes 0]}]
    set d $h
    set hold {}
    set det {}
    for {set i 0} {$i < $count} {incr i} {
        lappend hold $h
        lappend det $d
        if {$i >= 22 && $i + 22 <= $count} {
            set a [expr {[lindex $cos_sum [expr {$i + 22}]] - [lindex $cos_sum [expr {$i - 22}]]}]
            set b [expr {[lindex $sin_sum [expr {$i + 22}]] - [lindex $sin_sum [expr {$i - 22}]]}]
            set envelope [expr {2*sqrt($a*$a + $b*$b)/44}]
        } else {
            set envelope [lindex $amplitudes $i]
        }
        set target [expr {$det_offset + $det_gain*$envelope}]
        set tie [expr {[lindex $clear_line $i] > 0.9 ? $tie_rate : 0.0}]
        set x [expr {($target - $h)/$v_slope}]
        if {$x < 4} {
            set charge [expr {exp($x) - 1}]
            set charge_slope [expr {exp($x)}]
        } else {
            set charge [expr {exp(4)*($x - 3) - 1}]
            set charge_slope [expr {exp(4)}]
        }
        set rate [expr {$decay_rate*$charge + $tie*($hold_rep_level - $h)}]
        set derivative [expr {-$decay_rate*$charge_slope/$v_slope - $tie}]
        set d [expr {$d + ($h - $d)*$step/$tau_filter}]
        set h [expr {$h + $step*$rate/(1 - $step*$derivative)}]
    }

    set flat_rep [lrepeat $count $rep_level]
    set flat_hold_rep [lrepeat $count $hold_rep_level]
    write_columns $path " time v(ant) i(vstore) v(xdetector.peak) v(xdetector.peak_rep) v(det) v(rep) v(clear) v(code0) v(code1) v(code2)" \
        [list $times $ant $istore $hold $flat_hold_rep $det $flat_rep $clear_line \
            [logic_line [lindex $bits 0] $times] [logic_line [lindex $bits 1] $times] [logic_line [lindex $bits 2] $times]]
}

# The logic's run: triggers at 110 ns and 290 ns, codes 1 to 7 on the counter's clock edges after the
# first, and code 0 on the first edge after the second. Edges are centred 7 ps off the 20 ps grid,
# because the fit's crossing search skips a sample that lies exactly at half swing.
proc write_timing_dat {path} {
    global delays
    set times {}
    for {set i 0} {$i <= 16000} {incr i} {
        lappend times [expr {$i*20e-12}]
    }
    set clk {}
    set counter {}
    for {set k 0} {$k < 16} {incr k} {
        set rise [expr {$k*20e-9 + 0.107e-9}]
        lappend clk [list $rise 1] [list [expr {$rise + 10e-9}] 0]
        set rise [expr {$rise + [dict get $delays counter]}]
        lappend counter [list $rise 1] [list [expr {$rise + 10e-9}] 0]
    }
    set trigger {}
    set clear {}
    foreach start {110e-9 290e-9} {
        set rise [expr {$start + 0.107e-9}]
        lappend trigger [list $rise 1] [list [expr {$rise + 20e-9}] 0]
        lappend clear [list [expr {$rise + [dict get $delays clear_rise]}] 1]
        set edge [expr {ceil(($rise - 2.407e-9)/20e-9)*20e-9 + 2.407e-9}]
        lappend clear [list [expr {$edge + [dict get $delays clear_fall]}] 0]
    }
    set bits {{} {} {}}
    set code 0
    set edges {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend edges [list [expr {(5 + $k)*20e-9 + 2.407e-9}] $k]
    }
    lappend edges [list [expr {15*20e-9 + 2.407e-9}] 0]
    foreach edge $edges {
        lassign $edge t new
        for {set bit 0} {$bit < 3} {incr bit} {
            set was [expr {($code >> $bit) & 1}]
            set will [expr {($new >> $bit) & 1}]
            if {$was && !$will} {
                lset bits $bit end+1 [list [expr {$t + [dict get $delays off]}] 0]
            } elseif {!$was && $will} {
                lset bits $bit end+1 [list [expr {$t + [dict get $delays on]}] 1]
            }
        }
        set code $new
    }
    write_columns $path " time v(clk) v(xcontrol.counter_clk) v(trigger) v(code0) v(code1) v(code2) v(clear)" \
        [list $times [logic_line $clk $times] [logic_line $counter $times] [logic_line $trigger $times] \
            [logic_line [lindex $bits 0] $times] [logic_line [lindex $bits 1] $times] \
            [logic_line [lindex $bits 2] $times] [logic_line $clear $times]]
}

# A run of the right length and columns, with a steady port and no edges
proc write_flat_fit_dat {path} {
    global step omega
    set columns [lrepeat 11 {}]
    for {set i 0} {$i < 1200} {incr i} {
        set t [expr {$i*$step}]
        set row [list $t [expr {1.2*sin($omega*$t)}] -0.012 0.68 0.45 0.68 0.68 0 0 0 0]
        for {set column 0} {$column < 11} {incr column} {
            lset columns $column end+1 [lindex $row $column]
        }
    }
    write_columns $path " time v(ant) i(vstore) v(xdetector.peak) v(xdetector.peak_rep) v(det) v(rep) v(clear) v(code0) v(code1) v(code2)" $columns
}

set known_fit [file join $work known_fit.dat]
set known_timing [file join $work known_timing.dat]
set flat_fit [file join $work flat_fit.dat]
write_fit_dat $known_fit
write_timing_dat $known_timing
write_flat_fit_dat $flat_fit

# A NaN where ngspice would print one, in the port column
set nan_fit [file join $work nan_fit.dat]
set lines [split [string trimright [read_text $flat_fit] \n] \n]
set row [regexp -all -inline {\S+} [lindex $lines 600]]
lset lines 600 " [join [lreplace $row 1 1 nan] {  }]"
set channel [open $nan_fit w]
puts $channel [join $lines \n]
close $channel

# FIT CASES
# Each folder is filled from the files named, and the fit must stop with its own message, or print
# the known table.
proc run_fit {name files} {
    global root work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach {target source} $files {
        file copy $source [file join $folder $target]
    }
    set status [catch {exec tclsh [file join $root benches model fit.tcl] $folder 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output $folder]
}

proc fit_must_fail {name files message} {
    lassign [run_fit $name $files] status output
    set problems {}
    set last [lindex [split [string trim $output] \n] end]
    if {$status == 0} {
        lappend problems "the fit accepted this folder"
    } elseif {![string match "model fit failed: $message*" $last]} {
        lappend problems "the fit stopped without its own message: $last"
    }
    report $name $problems
}

set points [file join $cases model_fit_points.txt]
fit_must_fail model_fit_missing {} "no fit.dat"
fit_must_fail model_fit_short [list fit.dat [file join $cases model_fit_short.dat] timing.dat $known_timing \
    points.txt $points] "fit.dat holds only 10 points"
fit_must_fail model_fit_columns [list fit.dat [file join $cases model_fit_columns.dat] timing.dat $known_timing \
    points.txt $points] "fit.dat holds only 0 points"
fit_must_fail model_fit_nan [list fit.dat $nan_fit timing.dat $known_timing points.txt $points] ""
fit_must_fail model_fit_no_points [list fit.dat $flat_fit timing.dat $known_timing] "no points.txt"
fit_must_fail model_fit_no_timing [list fit.dat $flat_fit points.txt $points] "no timing.dat"
fit_must_fail model_fit_timing_columns [list fit.dat $known_fit timing.dat [file join $cases model_timing_columns.dat] \
    points.txt $points] ""

# KNOWN FIT
lassign [run_fit model_fit_known [list fit.dat $known_fit timing.dat $known_timing points.txt $points]] \
    status output folder
set problems {}
if {$status != 0} {
    lappend problems "the fit stopped: [lindex [split [string trim $output] \n] end]"
} else {
    set table [dict create]
    set rows {}
    set section ""
    foreach line [split $output \n] {
        if {[string match "Settled points*" $line]} {
            set section points
        } elseif {$section eq "points" && [llength $line] == 6 && [string is double -strict [lindex $line 0]]} {
            lappend rows $line
        } elseif {[regexp {^\s+([a-z_0-9]+)\s+(-?[0-9.]+)\s} $line -> parameter value]} {
            dict set table $parameter $value
        } elseif {[regexp {trip of the fitted detector (\S+) dBm} $line -> value]} {
            dict set table trip $value
        }
    }

    # Values in the table's units: ns, V, mV/ns, mV, ohm, dBm
    set trip [expr {10*log10((($rep_level - $det_offset)/$det_gain)**2/100/1e-3)}]
    foreach {parameter value tolerance} [list \
        counter_delay 2.3 0.005  code_on_delay 3.7 0.005  code_off_delay 2.75 0.005 \
        clear_rise_delay 2.45 0.005  clear_fall_delay 2.46 0.005 \
        det_offset $det_offset 0.002  det_gain $det_gain 0.002  rep_level $rep_level 0.0001 \
        tau_filter 2.0 0.02  tau_array 1.15 0.1 \
        decay_rate 20 2  v_slope 50 5  r_reset 350 35  trip $trip 0.02] {
        if {![dict exists $table $parameter]} {
            lappend problems "$parameter not printed"
        } elseif {![near [dict get $table $parameter] $value $tolerance]} {
            lappend problems "$parameter = [dict get $table $parameter], expected [format %.4g $value] +/- $tolerance"
        }
    }

    set expected {}
    foreach line [split [read_text $points] \n] {
        if {[lindex $line 0] eq "hold"} {
            lassign $line - supply code
            lassign [settled $supply $code] amplitude current dbm
            lappend expected [list $supply $code $dbm [expr {$current*1e3}] \
                [expr {$det_offset + $det_gain*$amplitude}] $rep_level]
        }
    }
    if {[llength $rows] != [llength $expected]} {
        lappend problems "[llength $rows] settled points printed, expected [llength $expected]"
    } else {
        foreach row $rows want $expected {
            foreach got $row value $want tolerance {0.005 0 0.002 0.002 0.0005 0.0001} label {vstore code port_dbm store_ma det rep} {
                if {![near $got $value $tolerance]} {
                    lappend problems "$label = $got at [lrange $want 0 1], expected [format %.4f $value]"
                }
            }
        }
    }
    if {![file exists [file join $folder model.inc]]} {
        lappend problems "no model.inc written"
    }
}
report model_fit_known $problems

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
