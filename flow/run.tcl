set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set reports [file join $work reports sky130hd power_control base]
set logs [file join $work logs sky130hd power_control base]
set results [file join $work results sky130hd power_control base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "no $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value of a metric in one of the flow's JSON files.
proc metric {path key} {
    set values [regexp -all -inline "\"[string map {: \\:} $key]\": *(-?\[0-9.eE+-\]+)" [read_text $path]]
    if {$values eq ""} { fail "no $key in $path" }
    return [lindex $values end]
}

# FLOW
# A fresh run each time, so that no stale report is read.
file delete -force $work
file mkdir $work
set started [clock milliseconds]
set status [catch {
    exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 \
        POST_FINAL_REPORT_TCL=[file join $root flow clock_report.tcl] finish \
        > [file join $work flow.log] 2>@1
}]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} { fail "make failed, see [file join $work flow.log]" }

# CPU TIME
# Each step's log ends with its own CPU time.
set cpu 0.0
foreach log [glob -nocomplain -directory $logs *.log] {
    foreach {- user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $log]] {
        set cpu [expr {$cpu + $user + $system}]
    }
}

# ROUTING
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set drc_listed [regexp -all {violation type:} $drc_report]
set route [file join $logs 5_2_route.json]
set drc [metric $route detailedroute__route__drc_errors]
if {$drc_listed > $drc} { set drc $drc_listed }
set antenna [metric $route detailedroute__antenna__violating__nets]
set antenna_report [read_text [file join $reports drt_antennas.log]]
if {![regexp {Found (\d+) net violations} $antenna_report -> antenna_listed]} {
    set antenna_listed 0
}
if {$antenna_listed > $antenna} { set antenna $antenna_listed }

# SLACK
# The flow's own figures, which must equal the worst of the per-corner reports.
set final [file join $logs 6_report.json]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]
set clock_report [read_text [file join $reports 6_clock.rpt]]
set tables 0
set corner ""
set lowest(max) 1e9
set lowest(min) 1e9
foreach line [split $clock_report \n] {
    if {[regexp {^corner (\w+) (max|min)$} $line -> corner side]} {
        incr tables
    } elseif {[string match Startpoint:* $line]} {
        set corner ""
    } elseif {$corner ne "" && [regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
        set lowest($side) [expr {min($lowest($side), $slack)}]
    }
}
if {$tables != 4} { fail "per-corner slack missing from 6_clock.rpt" }
foreach {side worst} [list max $setup min $hold] {
    if {abs($lowest($side) - $worst) > 0.002} {
        fail "worst $side slack by corner $lowest($side) against the flow's $worst"
    }
}

# DERATE
set sdc [read_text [file join $results 6_final.sdc]]
if {![regexp {set_timing_derate -early ([0-9.]+)} $sdc -> early]
    || ![regexp {set_timing_derate -late ([0-9.]+)} $sdc -> late]} {
    fail "no early and late derate in 6_final.sdc"
}
set derate [expr {100.0 * min(1.0 - $early, $late - 1.0)}]

# CLOCK AT THE SLOW CORNER
set insertion 0.0
set clock_to_output 0.0
set registers 0
foreach {- pin_time output_delay} [regexp -all -inline \
        {\s+[0-9.]+\s+([0-9.]+) \^ \S+/CLK \(\S+\)\n\s+([0-9.]+)\s+[0-9.]+ [v^] \S+/Q} $clock_report] {
    incr registers
    set insertion [expr {max($insertion, $pin_time)}]
    set clock_to_output [expr {max($clock_to_output, $output_delay)}]
}
if {$registers == 0} { fail "no register paths in 6_clock.rpt" }

puts "route_violations = [expr {$drc + $antenna}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "derate_pct = [format %.1f $derate]"
puts "slow_insertion_ns = $insertion"
puts "slow_clock_to_output_ns = $clock_to_output"
puts "flow_cpu_s = [format %.0f $cpu]"
puts "flow_wall_s = [format %.0f $wall]"
