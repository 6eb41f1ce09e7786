# ---------------------------------------------------------------------------
# corner_slack.tcl    worst slack at each corner, and the tester inputs' paths
# ---------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set channel [open $report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
    }
}

# Tester inputs
# The full paths from RST_N and TRIM_START give the pins' setup and hold
# against the rising edge of CLK.
set inputs $::env(REPORTS_DIR)/6_tester_inputs.rpt
close [open $inputs w]

foreach corner $::env(CORNERS) {
    foreach port {trim_start rst_n} {
        foreach side {max min} {
            report_checks -from [get_ports $port] -path_delay $side -scenes $corner \
                -format full_clock_expanded -digits 4 >> $inputs
        }
    }
}
