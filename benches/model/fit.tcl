package require Tcl 8.6
package require math::optimize

set frequency 915e6
set omega [expr {2*acos(-1)*$frequency}]
set per_period 44
set port_resistance 25   ;# the output filter's input at the 50 ohm port
set design_r_primary 5.75
set c_hold 1e-12         ;# design hold capacitance, which the model's rates are scaled by
set tau_replica 0.5e-9
set tau_compare 3e-9     ;# preamplifier's output pole, by design

proc fail {message} {
    puts "model fit failed: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh fit.tcl FOLDER, which holds fit.dat, timing.dat and points.txt"
}
set folder [lindex $argv 0]

# RUN DATA
# Reads a table whose first line is its header into one global list a column, skipping lines of
# another width, and fails on a missing file, a value that is not a number or fewer than 1000 rows.
proc read_table {name columns} {
    global folder
    if {[catch {open [file join $folder $name]} channel]} {
        fail "no $name in $folder"
    }
    gets $channel
    foreach column $columns {
        upvar #0 $column values
        set values {}
    }
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            continue
        }
        foreach column $columns value $fields {
            if {[catch {expr {$value + 0.0}}]} {
                fail "$name holds $value, which is not a number"
            }
            upvar #0 $column values
            lappend values $value
        }
    }
    close $channel
    upvar #0 [lindex $columns 0] first
    if {[llength $first] < 1000} {
        fail "$name holds only [llength $first] points"
    }
}

read_table fit.dat {time ant istore hold hold_rep det rep clear code0 code1 code2}
set count [llength $time]
set step [expr {([lindex $time end] - [lindex $time 0])/($count - 1)}]
set start_time [lindex $time 0]

proc index_at {t} {
    global step start_time count
    set i [expr {int(round(($t - $start_time)/$step))}]
    if {$i < 0 || $i >= $count} {
        fail "time $t lies outside the run"
    }
    return $i
}

# Running sums of the fundamental's quadratures, so any window is two lookups
set cos_sum [list 0.0]
set sin_sum [list 0.0]
set running_cos 0.0
set running_sin 0.0
foreach t $time v $ant {
    set running_cos [expr {$running_cos + $v*cos($omega*$t)}]
    set running_sin [expr {$running_sin + $v*sin($omega*$t)}]
    lappend cos_sum $running_cos
    lappend sin_sum $running_sin
}

# Fundamental amplitude over the points from..to-1
proc amplitude {from to} {
    global cos_sum sin_sum
    set a [expr {[lindex $cos_sum $to] - [lindex $cos_sum $from]}]
    set b [expr {[lindex $sin_sum $to] - [lindex $sin_sum $from]}]
    return [expr {2*sqrt($a*$a + $b*$b)/($to - $from)}]
}

# One-period envelope centred on point i
proc envelope {i} {
    global per_period
    return [amplitude [expr {$i - $per_period/2}] [expr {$i + $per_period/2}]]
}

proc average {name from to} {
    upvar #0 $name values
    set sum 0.0
    foreach v [lrange $values $from [expr {$to - 1}]] {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum/($to - $from)}]
}

proc dbm {amplitude} {
    return [expr {10*log10($amplitude*$amplitude/100/1e-3)}]
}

# EDGES
# Times at which a logic node crosses half its swing, found by linear interpolation, as {time rising}
proc crossings {name {times time}} {
    upvar #0 $name values
    upvar #0 $times time
    set level [expr {[tcl::mathfunc::max {*}$values]/2}]
    set found {}
    set previous [lindex $values 0]
    set i 0
    foreach v [lrange $values 1 end] {
        if {($previous - $level)*($v - $level) < 0} {
            set t0 [lindex $time $i]
            set t1 [lindex $time [expr {$i + 1}]]
            lappend found [list [expr {$t0 + ($t1 - $t0)*($level - $previous)/($v - $previous)}] [expr {$v > $previous}]]
        }
        set previous $v
        incr i
    }
    return $found
}

# The delay of each crossing of name in the given sense after the latest rising crossing of
# reference, where that is shorter than limit
proc delays {reference name rising limit} {
    set found {}
    set edges [crossings $reference logic_time]
    foreach crossing [crossings $name logic_time] {
        lassign $crossing t direction
        if {$direction != $rising} {
            continue
        }
        set latest ""
        foreach edge $edges {
            if {[lindex $edge 1] && [lindex $edge 0] < $t} {
                set latest [lindex $edge 0]
            }
        }
        if {$latest ne "" && $t - $latest < $limit} {
            lappend found [expr {$t - $latest}]
        }
    }
    return $found
}

proc median {values what} {
    if {[llength $values] == 0} {
        fail "no $what in the logic's run"
    }
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values]/2}]]
}

# SCHEDULE
set holds {}
set resets {}
if {[catch {open [file join $folder points.txt]} channel]} {
    fail "no points.txt in $folder"
}
while {[gets $channel line] >= 0} {
    switch -- [lindex $line 0] {
        hold {lappend holds [lrange $line 1 end]}
        reset {lappend resets [lrange $line 1 end]}
    }
}
close $channel

# LOGIC TIMING
# The replay runs the logic without its cells, so the delays from clk to the counter's clock, and
# from the counter's clock or the trigger to the code lines and clear, come from timing.dat, where
# the product's logic card drives the array. Each is the median over the run's edges.
read_table timing.dat {logic_time logic_clk counter_clk logic_trigger logic_code0 logic_code1 logic_code2 logic_clear}
set counter_delay [median [delays logic_clk counter_clk 1 10e-9] "counter clock edge"]
set on {}
set off {}
foreach line {logic_code0 logic_code1 logic_code2} {
    lappend on {*}[delays counter_clk $line 1 10e-9]
    lappend off {*}[delays counter_clk $line 0 10e-9]
}
set code_on_delay [median $on "code line rise"]
set code_off_delay [median $off "code line fall"]
set clear_rise_delay [median [delays logic_trigger logic_clear 1 10e-9] "clear rise after the trigger"]
set clear_fall_delay [median [delays counter_clk logic_clear 0 10e-9] "clear fall after the capture edge"]

# SETTLED POINTS
# Ten periods ending 0.2 ns before each hold ends, as the codes bench reads them. A code's edge is
# the first crossing of a code line at the array after the schedule changes it.
set line_edges {}
foreach line {code0 code1 code2} {
    foreach crossing [crossings $line] {
        lappend line_edges [lindex $crossing 0]
    }
}
set line_edges [lsort -real $line_edges]
set points {}
foreach entry $holds {
    lassign $entry supply code from_time to_time
    set edge ""
    foreach t $line_edges {
        if {$t >= $from_time && $t < $from_time + 5e-9} {
            set edge $t
            break
        }
    }
    set to [index_at [expr {$to_time - 0.2e-9}]]
    set from [expr {$to - 10*$per_period}]
    set amp [amplitude $from $to]
    set current [expr {-[average istore $from $to]}]
    lappend points [dict create supply $supply code $code edge $edge amplitude $amp \
        dbm [dbm $amp] current $current vstore [expr {$supply - 0.1*$current}] \
        det [average det $from $to] rep [average rep $from $to]]
}
if {[llength $points] < 24} {
    fail "only [llength $points] settled points"
}
foreach point $points {
    if {![string is double -strict [dict get $point dbm]] || [dict get $point current] <= 0} {
        fail "a settled point reads no power or no supply current: $point"
    }
    if {[dict get $point code] > 0 && [dict get $point edge] eq ""} {
        fail "no code line moved into code [dict get $point code] at [dict get $point supply] V"
    }
}

# NETWORK
# Port power and supply current of each point against the model's equations, in dB
proc network {ratio l_leak r_loop c_fixed c_unit eta_drain vstore code} {
    global omega design_r_primary port_resistance
    set capacitance [expr {$c_fixed + $c_unit*$code}]
    set q [expr {(1/($omega*$capacitance) - $omega*$l_leak)/$r_loop}]
    set r_drain [expr {$ratio*$r_loop*(1 + $q*$q)}]
    set eta_net [expr {$port_resistance/$r_loop}]
    set v_drain [expr {$vstore/(1 + 1.365*$design_r_primary/($eta_drain*$r_drain))}]
    set p_drain [expr {1.365*$v_drain*$v_drain/$r_drain}]
    return [list [expr {10*log10($eta_net*$p_drain/1e-3)}] [expr {$p_drain/($eta_drain*$v_drain)}]]
}

proc unpack {u} {
    lassign $u n l r cf cu ed
    return [list [expr {2.2*exp($n)}] [expr {3.5e-9*exp($l)}] [expr {29*exp($r)}] [expr {2.29e-12*exp($cf)}] \
        [expr {0.34e-12*exp($cu)}] [expr {0.8*exp($ed)}]]
}

proc network_error {args} {
    global points
    set parameters [unpack $args]
    set sum 0.0
    foreach point $points {
        lassign [network {*}$parameters [dict get $point vstore] [dict get $point code]] model_dbm model_current
        if {![string is double -strict $model_dbm] || $model_current <= 0} {
            return 1e9
        }
        set power_error [expr {$model_dbm - [dict get $point dbm]}]
        set current_error [expr {10*log10($model_current/[dict get $point current])}]
        set sum [expr {$sum + $power_error*$power_error + $current_error*$current_error}]
    }
    return $sum
}

# A second search from the first one's result, which Nelder-Mead needs after an early collapse
set start {0 0 0 0 0 0}
foreach attempt {1 2} {
    set result [math::optimize::nelderMead network_error $start -scale {0.3 0.3 0.3 0.3 0.3 0.3} -ftol 1e-10 -maxiter 4000]
    set start [dict get $result x]
}
if {[dict get $result status] ne "ok"} {
    fail "the network fit did not converge ([dict get $result nIter] iterations)"
}
lassign [unpack [dict get $result x]] ratio l_leak r_loop c_fixed c_unit eta_drain
set eta_net [expr {$port_resistance/$r_loop}]

# Per-code trim, the mean residual of each code over the supplies
set residual_max 0.0
set current_residual_max 0.0
for {set code 0} {$code < 8} {incr code} {
    set sum 0.0
    set n 0
    foreach point $points {
        if {[dict get $point code] == $code} {
            lassign [network $ratio $l_leak $r_loop $c_fixed $c_unit $eta_drain [dict get $point vstore] $code] model_dbm
            set sum [expr {$sum + [dict get $point dbm] - $model_dbm}]
            incr n
        }
    }
    set trim($code) [expr {$sum/$n}]
}
foreach point $points {
    set code [dict get $point code]
    lassign [network $ratio $l_leak $r_loop $c_fixed $c_unit $eta_drain [dict get $point vstore] $code] model_dbm model_current
    set error [expr {abs($model_dbm + $trim($code) - [dict get $point dbm])}]
    set residual_max [expr {max($residual_max, $error)}]
    set error [expr {abs(10*log10($model_current/[dict get $point current]))}]
    set current_residual_max [expr {max($current_residual_max, $error)}]
}

# DETECTOR STATICS
# Settled det against the port amplitude, by least squares, and the replica's mean level
set n 0
foreach sum {sx sy sxx sxy rep_sum} {
    set $sum 0.0
}
foreach point $points {
    set x [dict get $point amplitude]
    set y [dict get $point det]
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x*$x}]
    set sxy [expr {$sxy + $x*$y}]
    set rep_sum [expr {$rep_sum + [dict get $point rep]}]
    incr n
}
set det_gain [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
set det_offset [expr {($sy - $det_gain*$sx)/$n}]
set rep_level [expr {$rep_sum/$n}]
set det_residual_max 0.0
foreach point $points {
    set error [expr {abs($det_offset + $det_gain*[dict get $point amplitude] - [dict get $point det])}]
    set det_residual_max [expr {max($det_residual_max, $error)}]
}
if {$det_gain <= 0} {
    fail "det does not rise with the port amplitude (gain $det_gain)"
}
set trip_dbm [dbm [expr {($rep_level - $det_offset)/$det_gain}]]

# ARRAY SETTLING
# The port holds its old level for some nanoseconds after a code edge (the gate network) and then
# moves within about two. A single lag cannot hold a delay, so it is given the time from the code
# edge to 63 % of the envelope's change, over every step of at least 0.25 dB, which places the
# model's port right where the transistors' is by each strobe.
set taus {}
set previous ""
foreach point $points {
    if {$previous ne "" && [dict get $point code] > 0} {
        set initial [dict get $previous amplitude]
        set final [dict get $point amplitude]
        if {abs(20*log10($final/$initial)) >= 0.25} {
            set first [index_at [dict get $point edge]]
            set last [index_at [expr {[dict get $point edge] + 20e-9}]]
            for {set i $first} {$i < $last} {incr i} {
                if {([envelope $i] - $initial)/($final - $initial) >= 1 - exp(-1)} {
                    lappend taus [expr {($i - $first)*$step}]
                    break
                }
            }
        }
    }
    set previous $point
}
if {[llength $taus] < 5} {
    fail "only [llength $taus] code steps were large enough to time the array"
}
set taus [lsort -real $taus]
set tau_array [lindex $taus [expr {[llength $taus]/2}]]

# RIPPLE FILTER
# det follows the hold through the filter sections, fitted as one lag: d(det) = (hold - det) dt/tau
set sxx 0.0
set sxy 0.0
for {set i 0} {$i < $count - 1} {incr i} {
    set x [expr {([lindex $hold $i] - [lindex $det $i])*$step}]
    set y [expr {[lindex $det [expr {$i + 1}]] - [lindex $det $i]}]
    set sxx [expr {$sxx + $x*$x}]
    set sxy [expr {$sxy + $x*$y}]
}
if {$sxy <= 0} {
    fail "det does not follow the hold"
}
set tau_filter [expr {$sxx/$sxy}]

# HOLD DYNAMICS
# The model's hold equation, stepped by linearized backward Euler on every second point, against the
# run's hold: from the rise of clear at each capture reset, where the hold is tied and then decays,
# and from each code edge, where it charges. The envelope and the replica's hold are the run's.
set traces {}
set windows {}
foreach reset $resets {
    lassign $reset supply rise_time end_time
    lappend windows [list [index_at $rise_time] [expr {min([index_at $end_time], $count - $per_period)}]]
}
foreach point $points {
    if {[dict get $point code] > 0} {
        set first [index_at [dict get $point edge]]
        lappend windows [list $first [expr {$first + int(20e-9/$step)}]]
    }
}
foreach window $windows {
    lassign $window first last
    set measured {}
    set replica {}
    set cleared {}
    set targets {}
    for {set i $first} {$i < $last} {incr i 2} {
        lappend measured [lindex $hold $i]
        lappend replica [lindex $hold_rep $i]
        lappend cleared [lindex $clear $i]
        lappend targets [expr {$det_offset + $det_gain*[envelope $i]}]
    }
    lappend traces [list $measured $replica $cleared $targets]
}

proc hold_error {log_decay log_slope log_reset} {
    global traces step c_hold
    set decay [expr {18e6*exp($log_decay)}]
    set slope [expr {0.04*exp($log_slope)}]
    set tie_rate [expr {1/(300*exp($log_reset)*$c_hold)}]
    set sum 0.0
    set n 0
    foreach trace $traces {
        lassign $trace measured replica clear targets
        set h [lindex $measured 0]
        foreach m $measured r $replica c $clear target $targets {
            set tie [expr {$c > 0.9 ? $tie_rate : 0.0}]
            set x [expr {($target - $h)/$slope}]
            if {$x < 4} {
                set e [expr {exp($x)}]
                set charge [expr {$e - 1}]
                set charge_slope $e
            } else {
                set charge [expr {exp(4)*($x - 3) - 1}]
                set charge_slope [expr {exp(4)}]
            }
            set rate [expr {$decay*$charge + $tie*($r - $h)}]
            set derivative [expr {-$decay*$charge_slope/$slope - $tie}]
            set sum [expr {$sum + ($h - $m)*($h - $m)}]
            incr n
            set h [expr {$h + 2*$step*$rate/(1 - 2*$step*$derivative)}]
        }
    }
    return [expr {1e6*$sum/$n}]
}

set start {0 0 0}
foreach attempt {1 2} {
    set result [math::optimize::nelderMead hold_error $start -scale {0.5 0.5 0.5} -ftol 1e-8 -maxiter 1500]
    set start [dict get $result x]
}
if {[dict get $result status] ne "ok"} {
    fail "the hold fit did not converge ([dict get $result nIter] iterations)"
}
lassign [dict get $result x] log_decay log_slope log_reset
set decay_rate [expr {18e6*exp($log_decay)}]
set v_slope [expr {0.04*exp($log_slope)}]
set r_reset [expr {300*exp($log_reset)}]
set hold_rms [expr {sqrt([dict get $result y]/1e6)}]

# LIMITS OF TRUST
# A network residual above 0.3 dB or a hold error above 20 mV means the equations do not describe
# this run, so the model's figures would mean nothing.
if {$residual_max > 0.3} {
    fail "port power residual of [format %.3f $residual_max] dB after the per-code trim"
}
if {$hold_rms > 0.02} {
    fail "hold error of [format %.1f [expr {$hold_rms*1e3}]] mV rms"
}

# TABLE
puts "Envelope model fitted from the chain's transistor runs at [llength $points] points (codes 0 to 7, vstore 2.0, 2.3, 2.6 V)"
puts [format "  %-16s %12s  %s" parameter value unit]
foreach {name value unit scale} [list \
    ratio $ratio "" 1  l_leak $l_leak nH 1e9  r_loop $r_loop ohm 1  c_fixed $c_fixed pF 1e12  c_unit $c_unit pF 1e12 \
    eta_net $eta_net "" 1  eta_drain $eta_drain "" 1  tau_array $tau_array ns 1e9 \
    det_offset $det_offset V 1  det_gain $det_gain V/V 1  rep_level $rep_level V 1 \
    decay_rate $decay_rate mV/ns 1e-6  v_slope $v_slope mV 1e3  r_reset $r_reset ohm 1 \
    tau_filter $tau_filter ns 1e9 \
    counter_delay $counter_delay ns 1e9  code_on_delay $code_on_delay ns 1e9  code_off_delay $code_off_delay ns 1e9 \
    clear_rise_delay $clear_rise_delay ns 1e9  clear_fall_delay $clear_fall_delay ns 1e9] {
    puts [format "  %-16s %12.4f  %s" $name [expr {$value*$scale}] $unit]
}
for {set code 0} {$code < 8} {incr code} {
    puts [format "  %-16s %12.4f  dB" trim$code $trim($code)]
}
puts [format "  design values: port resistance %.0f ohm, r_primary %.2f ohm, c_hold %.1f pF, tau_replica %.1f ns, tau_compare %.1f ns" \
    $port_resistance $design_r_primary [expr {$c_hold*1e12}] [expr {$tau_replica*1e9}] [expr {$tau_compare*1e9}]]
puts [format "  port power residual at most %.3f dB, supply current %.3f dB, det %.1f mV, hold %.1f mV rms" \
    $residual_max $current_residual_max [expr {$det_residual_max*1e3}] [expr {$hold_rms*1e3}]]
puts [format "  trip of the fitted detector %.3f dBm" $trip_dbm]
puts "  array steps timed: [llength $taus]"
puts "Settled points of the chain (transistors)"
puts [format "  %6s %4s %9s %9s %8s %8s" vstore code port_dbm store_ma det rep]
foreach point $points {
    puts [format "  %6.2f %4d %9.3f %9.3f %8.4f %8.4f" [dict get $point supply] [dict get $point code] \
        [dict get $point dbm] [expr {[dict get $point current]*1e3}] [dict get $point det] [dict get $point rep]]
}

# MODEL CARD
set channel [open [file join $folder model.inc] w]
puts $channel ".model envelope azutune_envelope r_primary=$design_r_primary"
foreach name {ratio l_leak r_loop c_fixed c_unit eta_net eta_drain tau_array det_offset det_gain rep_level
              decay_rate v_slope r_reset tau_filter c_hold tau_replica tau_compare} {
    puts $channel "+ $name=[set $name]"
}
for {set code 0} {$code < 8} {incr code} {
    puts $channel "+ trim$code=$trim($code)"
}
puts $channel ".model counter_delay d_buffer rise_delay=$counter_delay fall_delay=$counter_delay"
puts $channel ".model code_delay d_buffer rise_delay=$code_on_delay fall_delay=$code_off_delay"
puts $channel ".model clear_delay d_buffer rise_delay=$clear_rise_delay fall_delay=$clear_fall_delay"
close $channel
