set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
file mkdir $build

# Runs one bench on the RTL and prints its last figure, which must be the named one. A compile
# error, a simulator crash or a missing figure stops the script with a non-zero exit.
proc run_bench {name figure} {
    global root build
    set image [file join $build $name.vvp]
    set log [file join $build $name.log]
    set sources [list [file join $root rtl power_control.sv] [file join $root benches logic $name.sv]]

    # BUILD
    if {[catch {exec iverilog -g2012 -Wall -s $name -o $image {*}$sources 2>@1} output]} {
        puts stderr $output
        puts stderr "$name: iverilog failed"
        exit 1
    }
    file delete $log

    # RUN
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts stderr [join [lrange [split $output \n] end-20 end] \n]
        puts stderr "$name: vvp failed, see $log"
        exit 1
    }

    # LAST FIGURE
    set last ""
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} { puts $line }
        if {[regexp {^\s*(\w+) = (-?[0-9]+(?:\.[0-9]*)?)\s*$} $line -> key value]} {
            set last [list $key $value]
        }
    }
    if {[lindex $last 0] ne $figure} {
        puts stderr "$name: no '$figure' as the last figure, see $log"
        exit 1
    }
    puts "$figure = [lindex $last 1]"
}

run_bench power_control_tb failures
run_bench reset_tb unknown_outputs
