# Clock-to-output table

# The flow sources its report scripts inside a procedure, so the output groups
# come from a procedure too, not from a global variable.
proc clock_to_output_groups {} {
    return {
        smp smp
        en en
        sel {sel[*]}
        dacp {dacp[*]}
        dacn {dacn[*]}
        dout {dout[*]}
        drdy drdy
        tflag tflag
    }
}

# Collect the earliest and latest arrival after each launching clock edge
proc edge_delays {scene ports} {
    set delays {}
    foreach port [get_ports $ports] {
        sta::redirect_string_begin
        report_arrival -scene $scene -digits 4 $port
        set text [sta::redirect_string_end]
        foreach line [split $text "\n"] {
            if {![regexp {^\((\S+) ([\^v])\)(.*)$} $line -> clock edge rest]} continue
            set clock_object [lindex [get_clocks $clock] 0]
            set edge_time [expr {[lindex [$clock_object waveform] [expr {$edge eq "v"}]] * 1e9}]
            set key [list $clock [expr {$edge eq "v" ? "fall" : "rise"}]]
            foreach {pair minimum maximum} [regexp -all -inline {(-?[0-9.]+):(-?[0-9.]+)} $rest] {
                set minimum [expr {$minimum - $edge_time}]
                set maximum [expr {$maximum - $edge_time}]
                if {[dict exists $delays $key]} {
                    lassign [dict get $delays $key] low high
                    set minimum [expr {min($minimum, $low)}]
                    set maximum [expr {max($maximum, $high)}]
                }
                dict set delays $key [list $minimum $maximum]
            }
        }
    }
    return $delays
}

# Write one row per output and launching clock edge
# The analog benches apply these delays as they are, so the derate, the port
# budgets and the RST_N input delay come off first. corners pairs each column
# name with the scene that it is timed in.
proc write_clock_to_output {path corners} {
    unset_timing_derate
    unset_output_delay [all_outputs]
    unset_input_delay [get_ports rst_n]

    set table_file [open $path w]
    puts $table_file "Routed clock-to-output delays from the launching edge at the clock pin, no derate (ns)"
    set header [format "%-6s %-7s %-4s" output clock edge]
    foreach {name scene} $corners { append header [format " %9s %9s" "$name-min" "$name-max"] }
    puts $table_file $header
    foreach {group ports} [clock_to_output_groups] {
        set by_corner {}
        foreach {name scene} $corners { dict set by_corner $name [edge_delays $scene $ports] }
        foreach clock {ck_int clk} {
            foreach edge {rise fall} {
                set key [list $clock $edge]
                if {![dict exists [dict get $by_corner [lindex $corners 0]] $key]} continue
                set row [format "%-6s %-7s %-4s" $group $clock $edge]
                foreach {name scene} $corners {
                    lassign [dict get $by_corner $name $key] minimum maximum
                    append row [format " %9.3f %9.3f" $minimum $maximum]
                }
                puts $table_file $row
            }
        }
    }
    close $table_file
    puts "wrote $path"
}
