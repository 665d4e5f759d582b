# Reruns one lock-bench run that signoff sim left behind, at ngspice's default tolerances and at half
# the time step, and prints its figures beside the run's own. Usage: tclsh benches/tolerances.tcl SIM_FOLDER RUN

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

# RERUNS
# One copy at ngspice's default tolerances with gear integration only, and one at the project's
# tolerances with half the time step. Each copy has its own .spiceinit, and HOME points at the copy
# so that no other .spiceinit is read. The default-tolerance copy's init drops xtrtol.
proc rerun {suffix pattern replacement keep_xtrtol} {
    global source sim_folder env
    set target ${source}_$suffix
    file delete -force $target
    file copy $source $target
    set deck [read_file [file join $target run.sp]]
    if {![regsub -line $pattern $deck $replacement deck]} {
        puts stderr "no line matching $pattern in $source/run.sp"
        exit 1
    }
    write_file [file join $target run.sp] $deck
    set init [read_file [file join $sim_folder spice .spiceinit]]
    if {!$keep_xtrtol} {
        regsub -all -line {^set xtrtol=.*$} $init {} init
    }
    write_file [file join $target .spiceinit] $init
    set env(HOME) $target
    if {[catch {exec sh -c "cd '$target' && ngspice -b run.sp" 2>@1} log]} {
        write_file [file join $target run.log] $log
        puts stderr "ngspice failed in $target, see its run.log"
        exit 1
    }
    write_file [file join $target run.log] $log
    return $log
}

set defaults [rerun default_tolerances {^\.option seed=(\S+) .*$} {.option seed=\1 method=gear} 0]
set half_step [rerun half_step {^\.tran 25p (\S+) 0 25p$} {.tran 12.5p \1 0 12.5p} 1]

# COMPARISON
set names {pout_dbm drain_eff_pct supply_mw}
set project [figures [read_file [file join $source run.log]] $names]
set tight [figures $defaults $names]
set fine [figures $half_step $names]
foreach name $names {
    foreach run [list $project $tight $fine] {
        if {![dict exists $run $name]} {
            puts stderr "$name missing from a run"
            exit 1
        }
    }
    puts "$name project [dict get $project $name] default tolerances [dict get $tight $name] half step [dict get $fine $name]"
}
