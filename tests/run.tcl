# Runs each deck in tests/cases through ngspice and checks its printed figures.
#
# A case states what it expects in comment lines:
#   * expect NAME VALUE TOLERANCE      every value printed under NAME
#   * expect NAME#K VALUE TOLERANCE    the K-th value printed under NAME (from 1)
#   * expect-count NAME N              NAME is printed exactly N times
#   * expect-error                     the run must end in an ngspice error
#   * may-fail NAME ...                these measures may fail without voiding the run
# $ROOT in a case is replaced by the project root, as the sign-off tool does for benches. Files that
# a case's includes include in turn are read by ngspice itself, which takes $ROOT from the
# environment, so ROOT is set to the project root as well.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
set env(ROOT) $root
file mkdir $work

proc run_deck {path} {
    global root work
    set text [string map [list {$ROOT} $root] [read [set f [open $path]]]]
    close $f
    set deck [file join $work [file tail $path]]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set logfile [open [file rootname $deck].log w]
    puts $logfile $log
    close $logfile
    return [list $status $log $text]
}

proc figures {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict lappend values $name $value
            }
        }
    }
    return $values
}

proc ngspice_error {status log allowed} {
    if {$status != 0} { return 1 }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> measure] && $measure in $allowed} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|error:|simulation interrupted|timestep too small|no such vector|undefined} $line]} {
            return 1
        }
    }
    return 0
}

set passed 0
set failed 0
set cases [lsort [glob -nocomplain -directory [file join $root tests cases] *.sp]]
if {[llength $cases] == 0} {
    puts "no test cases found"
    exit 1
}

foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign [run_deck $path] status log text
    set values [figures $log]
    set allowed {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s*may-fail\s+(.+)$} $line -> names]} { lappend allowed {*}$names }
    }
    set errored [ngspice_error $status $log $allowed]
    set problems {}
    set checks 0
    set want_error 0

    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect-error} $line]} {
            set want_error 1
            incr checks
        } elseif {[regexp {^\*\s*expect-count\s+(\S+)\s+(\d+)} $line -> figure count]} {
            incr checks
            set got [expr {[dict exists $values $figure] ? [llength [dict get $values $figure]] : 0}]
            if {$got != $count} { lappend problems "$figure printed $got times, expected $count" }
        } elseif {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            incr checks
            set index ""
            regexp {^([^#]+)#(\d+)$} $figure -> figure index
            if {![dict exists $values $figure]} {
                lappend problems "$figure not printed"
                continue
            }
            set list [dict get $values $figure]
            if {$index eq ""} {
                set picked $list
            } elseif {$index > [llength $list]} {
                lappend problems "$figure has [llength $list] values, no value $index"
                continue
            } else {
                set picked [list [lindex $list [expr {$index - 1}]]]
            }
            foreach got $picked {
                if {abs($got - $value) > $tolerance} {
                    lappend problems "$figure[expr {$index eq "" ? "" : "#$index"}] = $got, expected $value +/- $tolerance"
                }
            }
        }
    }

    if {$checks == 0} {
        lappend problems "the case states no expectation"
    }
    if {$want_error && !$errored} {
        lappend problems "expected an ngspice error, the run ended cleanly"
    }
    if {!$want_error && $errored} {
        lappend problems "ngspice reported an error (see build/tests/$name.log)"
    }

    if {[llength $problems] == 0} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name"
        foreach problem $problems { puts "     $problem" }
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
