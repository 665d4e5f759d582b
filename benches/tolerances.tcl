# Reruns one lock-bench run that signoff sim left behind, at ngspice's default tolerances, and
# prints its figures beside the run's own. Usage: tclsh benches/tolerances.tcl SIM_FOLDER RUN

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figures {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {$name in $names} { dict lappend found $name $value }
        }
    }
    return $found
}

lassign $argv sim_folder run
set sim_folder [file normalize $sim_folder]
set source [file join $sim_folder spec lock $run]
foreach needed [list [file join $source run.sp] [file join $source run.log] [file join $sim_folder spice .spiceinit]] {
    if {![file exists $needed]} {
        puts stderr "missing $needed"
        exit 1
    }
}

# COPY WITH DEFAULT TOLERANCES
# Only gear integration stays. The copy's own .spiceinit drops xtrtol, and HOME points at the copy
# so that no other .spiceinit is read.
set target ${source}_default_tolerances
file delete -force $target
file copy $source $target
set deck [read_file [file join $target run.sp]]
if {![regsub -line {^\.option seed=(\S+) .*$} $deck {.option seed=\1 method=gear} deck]} {
    puts stderr "no .option line in $source/run.sp"
    exit 1
}
write_file [file join $target run.sp] $deck
set init [read_file [file join $sim_folder spice .spiceinit]]
regsub -all -line {^set xtrtol=.*$} $init {} init
write_file [file join $target .spiceinit] $init

set env(HOME) $target
cd $target
if {[catch {exec ngspice -b run.sp 2>@1} log]} {
    puts stderr "ngspice failed at default tolerances, see $target/run.log"
    write_file run.log $log
    exit 1
}
write_file run.log $log

# COMPARISON
set names {pout_dbm drain_eff_pct supply_mw}
set loose [figures [read_file [file join $source run.log]] $names]
set tight [figures $log $names]
foreach name $names {
    if {![dict exists $loose $name] || ![dict exists $tight $name]} {
        puts stderr "$name missing from a run"
        exit 1
    }
    puts "$name project tolerances [dict get $loose $name] default tolerances [dict get $tight $name]"
}
