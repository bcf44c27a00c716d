# Corner slack and clock-to-output table

# Write the worst setup and hold slack of each corner
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $slack_file "Worst slack by corner with the 5% derate (ns)"
puts $slack_file [format "%-8s %10s %10s" corner setup hold]
foreach corner $::env(CORNERS) {
    set worst {}
    foreach check {max min} {
        set slack ""
        foreach path_end [find_timing_paths -path_delay $check -scenes $corner -sort_by_slack] {
            set value [$path_end slack]
            if {$slack eq "" || $value < $slack} { set slack $value }
        }
        if {$slack eq ""} { error "no $check path at corner $corner" }
        lappend worst [format "%10.3f" [expr {$slack * 1e9}]]
    }
    puts $slack_file [format "%-8s %s" $corner [join $worst " "]]
}
close $slack_file
puts "wrote $::env(REPORTS_DIR)/6_corner_slack.rpt"

# Write the clock-to-output table
source [file join [file dirname [info script]] clock_to_output.tcl]
set corners {}
foreach corner $::env(CORNERS) { lappend corners $corner $corner }
write_clock_to_output $::env(CLOCK_TO_OUTPUT_TABLE) $corners
