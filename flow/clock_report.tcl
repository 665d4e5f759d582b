set report $::env(REPORTS_DIR)/6_clock.rpt
close [open $report w]

# SLACK BY CORNER
foreach corner {slow fast} {
    foreach side {max min} {
        puts [set channel [open $report a]] "corner $corner $side"
        close $channel
        report_checks -path_delay $side -corner $corner -format slack_only -digits 3 >> $report
    }
}

# REGISTER CLOCK AND OUTPUT AT THE SLOW CORNER
# One path from each register, with its clock expanded, gives the tree's delay to the clock pin
# and the register's clock-to-output delay.
foreach pin [all_registers -clock_pins] {
    report_checks -corner slow -path_delay max -from $pin -format full_clock_expanded \
        -digits 3 >> $report
}
