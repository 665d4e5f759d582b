package require Tcl 8.6

# A failure also ends the runs still going, which would otherwise outlive the bench.
set running {}

proc fail {message} {
    global running work
    foreach name $running {
        catch {
            set channel [open [file join $work $name.pid]]
            exec kill [string trim [read $channel]]
            close $channel
        }
    }
    puts "model bench failed: $message"
    exit 1
}

set root [pwd]
source [file join [file dirname [info script]] figures.tcl]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set osdi [file join $root build model azutune_envelope.osdi]
set logic [file join $root build power_control.vvp]
foreach needed [list $osdi $logic] {
    if {![file exists $needed]} {
        fail "$needed is missing (make model rtl)"
    }
}

# Icarus is handed a relative path, because ngspice lowers the case of the one in sim_args
file delete [file join $work power_control.vvp]
file link -symbolic [file join $work power_control.vvp] $logic

# DECKS
proc write_deck {template name substitutions} {
    global root work env osdi
    set channel [open [file join $root benches model $template]]
    set text [read $channel]
    close $channel
    set text [string map [list {$SIGNOFF_HEADER} $env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $env(SIGNOFF_NETLIST) \
        {$ROOT} $root @OSDI@ $osdi {*}$substitutions] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        fail "$template: $placeholder was not filled in"
    }
    set channel [open [file join $work $name.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# A run goes in the background and leaves its exit status in NAME.status, so that the transistor lock
# can run beside the chain
proc start {name} {
    global work running
    file delete [file join $work $name.status] [file join $work $name.pid]
    exec sh -c "cd '$work' || exit 1; ngspice -b $name.sp > $name.log 2>&1 & echo \$! > $name.pid; wait \$!; echo \$? > $name.part; mv $name.part $name.status" &
    lappend running $name
    return $name
}

# The same lines that void a run for signoff void it here
proc finish {name} {
    global work running
    while {![file exists [file join $work $name.status]]} {
        after 1000
    }
    set running [lsearch -all -inline -not -exact $running $name]
    set channel [open [file join $work $name.status]]
    set status [string trim [read $channel]]
    close $channel
    set channel [open [file join $work $name.log]]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open input file|^Too (few|many) parameters} $line]} {
            fail "$name.sp: [string trim $line] (see $name.log)"
        }
    }
    if {$status ne "0"} {
        fail "$name.sp: ngspice exited with $status (see $name.log)"
    }
    return $log
}

# LOGIC CARD
# The top level and the logic's card are copied into the run folder with their paths filled in, as
# signoff does for a deck's includes.
foreach file {azutune.sp power_control.sp} {
    set channel [open [file join $root circuits $file]]
    set text [read $channel]
    close $channel
    set text [string map [list {$ROOT/circuits/power_control.sp} [file join $work power_control.sp] \
        {$ROOT/build/power_control.vvp} ./power_control.vvp {$ROOT} $root] $text]
    set channel [open [file join $work $file] w]
    puts -nonewline $channel $text
    close $channel
}

# TRANSISTOR LOCK
# Started first, beside the chain run, because it is the longest.
if {$corner eq "tt"} {
    write_deck lock.sp lock {}
    start lock
}

# CHAIN SCHEDULE
# At each supply: code 0, then codes 1 to 7 for 25 ns each, then a capture reset, which returns the
# code to 0 and raises clear for 13 ns as a trigger does, and 27 ns more of code 0 for the hold's
# recovery. Bits turn on 1 ns after others turn off. vstore steps to the next supply over 2 ns.
array set line {0 "0 0" 1 "0 0" 2 "0 0" clear "0 0" vstore "0 2.0"}
set points {}
set code 0
set now 10e-9
set previous_supply ""

proc change {time new} {
    global code line
    for {set bit 0} {$bit < 3} {incr bit} {
        set was [expr {($code >> $bit) & 1}]
        set will [expr {($new >> $bit) & 1}]
        if {$was && !$will} {
            append line($bit) " [ns $time] {vdd18} [ns [expr {$time + 0.1e-9}]] 0"
        } elseif {!$was && $will} {
            append line($bit) " [ns [expr {$time + 1e-9}]] 0 [ns [expr {$time + 1.1e-9}]] {vdd18}"
        }
    }
    set code $new
}

foreach supply {2.0 2.3 2.6} {
    if {$previous_supply ne ""} {
        append line(vstore) " [ns $now] $previous_supply [ns [expr {$now + 2e-9}]] $supply"
    }
    set first_hold [expr {$previous_supply eq "" ? 50e-9 : 30e-9}]
    lappend points "hold $supply 0 $now [expr {$now + $first_hold}]"
    set now [expr {$now + $first_hold}]
    for {set next 1} {$next < 8} {incr next} {
        change $now $next
        lappend points "hold $supply $next $now [expr {$now + 25e-9}]"
        set now [expr {$now + 25e-9}]
    }
    change $now 0
    append line(clear) " [ns $now] 0 [ns [expr {$now + 0.1e-9}]] {vdd18}"
    append line(clear) " [ns [expr {$now + 13e-9}]] {vdd18} [ns [expr {$now + 13.1e-9}]] 0"
    lappend points "reset $supply $now [expr {$now + 40e-9}]"
    set now [expr {$now + 40e-9}]
    set previous_supply $supply
}

set channel [open [file join $work points.txt] w]
puts $channel [join $points \n]
close $channel
write_deck fit.sp fit [list @VSTORE@ $line(vstore) @CODE0@ $line(0) @CODE1@ $line(1) @CODE2@ $line(2) \
    @CLEAR@ $line(clear) @STOP@ [ns $now]]

# FIT
write_deck timing.sp timing {}
finish [start timing]
finish [start fit]
if {[catch {exec tclsh [file join $root benches model fit.tcl] $work} table]} {
    puts $table
    fail "the fit failed"
}
puts $table

# REPLAY
# The storage capacitor discharges from 2.6 V into the model's drain current, with a trigger every
# 3 us, and the run stops when vstore reaches 2.0 V. make burst sets MODEL_WAVES to a file for the
# port power, code and vstore against time.
set waves ""
if {[info exists env(MODEL_WAVES)]} {
    set waves "let code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9)
let port_dbm = 10*log10(v(port_mw) + 1e-9)
wrdata $env(MODEL_WAVES) port_dbm code v(vstore)"
}
write_deck replay.sp burst [list @SUPPLY@ "Cstore vstore 0 1u\n.ic v(vstore)=2.6" \
    @TRIGGER_PERIOD@ 3u @STOP@ 80u @STOP_WHEN@ "stop when v(vstore) < 2.0" @WAVES@ $waves]
write_deck replay.sp model_lock [list @SUPPLY@ "Vstore vstore 0 2.3" \
    @TRIGGER_PERIOD@ 1u @STOP@ 400n @STOP_WHEN@ "" @WAVES@ ""]

set burst_log [finish [start burst]]
set lock_log [finish [start model_lock]]

set burst [burst_locks $burst_log]
puts [burst_report $burst]

lassign [single_lock $lock_log] - model_clocks model_code model_dbm
puts [format "Envelope model at 2.3 V, trigger at 110 ns: code %d, %.2f clocks, %.3f dBm" $model_code $model_clocks $model_dbm]

# AGREEMENT
if {$corner eq "tt"} {
    puts [agreement_report $model_dbm [finish lock]]
}
