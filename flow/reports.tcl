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

# Measure plain routed delays for the table
# The analog benches apply these delays as they are, so the derate, the port
# budgets and the RST_N input delay come off first.
unset_timing_derate
unset_output_delay [all_outputs]
unset_input_delay [get_ports rst_n]

set outputs {
    smp smp
    en en
    sel {sel[*]}
    dacp {dacp[*]}
    dacn {dacn[*]}
    dout {dout[*]}
    drdy drdy
    tflag tflag
}

# Collect the earliest and latest arrival after each clock edge
proc edge_delays {corner ports} {
    set delays {}
    foreach port [get_ports $ports] {
        sta::redirect_string_begin
        report_arrival -scene $corner -digits 4 $port
        set text [sta::redirect_string_end]
        foreach line [split $text "\n"] {
            if {![regexp {^\((\S+) ([\^v])\)(.*)$} $line -> clock edge rest]} continue
            set clock_object [lindex [get_clocks $clock] 0]
            set edge_time [expr {[lindex [$clock_object waveform] [expr {$edge eq "v"}]] * 1e9}]
            foreach {pair minimum maximum} [regexp -all -inline {(-?[0-9.]+):(-?[0-9.]+)} $rest] {
                set minimum [expr {$minimum - $edge_time}]
                set maximum [expr {$maximum - $edge_time}]
                if {[dict exists $delays $clock]} {
                    lassign [dict get $delays $clock] low high
                    set minimum [expr {min($minimum, $low)}]
                    set maximum [expr {max($maximum, $high)}]
                }
                dict set delays $clock [list $minimum $maximum]
            }
        }
    }
    return $delays
}

# Write one row per output and launching clock
set table_file [open $::env(CLOCK_TO_OUTPUT_TABLE) w]
puts $table_file "Routed clock-to-output delays from the clock pin's edge, no derate (ns)"
set header [format "%-6s %-7s" output clock]
foreach corner $::env(CORNERS) { append header [format " %9s %9s" "$corner-min" "$corner-max"] }
puts $table_file $header
foreach {name ports} $outputs {
    set by_corner {}
    foreach corner $::env(CORNERS) { dict set by_corner $corner [edge_delays $corner $ports] }
    foreach clock {ck_int clk} {
        if {![dict exists [dict get $by_corner [lindex $::env(CORNERS) 0]] $clock]} continue
        set row [format "%-6s %-7s" $name $clock]
        foreach corner $::env(CORNERS) {
            lassign [dict get $by_corner $corner $clock] minimum maximum
            append row [format " %9.3f %9.3f" $minimum $maximum]
        }
        puts $table_file $row
    }
}
close $table_file
puts "wrote $::env(CLOCK_TO_OUTPUT_TABLE)"
