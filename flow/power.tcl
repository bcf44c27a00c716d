# Routed logic power at the typical corner

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load the routed design
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Set the activity of one conversion a microsecond
# The ring runs only during a conversion, at most a start-up period and ten
# comparisons, so ck_int gives 11 edges a microsecond on average. Timing at its
# fastest period would count the logic many times over.
set edges 11
create_clock -name ck_int -period [expr {1000.0 / $edges}] [get_ports ck_int]
set_propagated_clock [get_clocks ck_int]
set_power_activity -input_ports [get_ports {tcp tcn}] -activity 0.5 -clock [get_clocks ck_int]
set_power_activity -input_ports [get_ports rst_n] -activity 0

# Set register outputs to the transitions of a conversion
# The logic bench's vectors give about 51 register transitions a conversion
# (stage count, DAC bits and their clears, strobe select, the word and the
# flags) over 37 registers and 11 periods. OpenSTA's own propagation would
# toggle every register nearly each edge.
set registers [get_pins -of_objects [all_registers] -filter "direction==output"]
set_power_activity -pins $registers -activity 0.125 -clock [get_clocks ck_int]

# Open the word's clock gate for one period in eleven
# Its latch rises and falls once a conversion, so the gated clock reaches the
# word and flag registers on the finishing edge alone.
set gate [get_pins -of_objects [get_nets word_open] -filter "direction==output"]
if {[llength $gate] != 1} { error "no single output pin on the word's clock-gate latch" }
set_power_activity -pins $gate -activity [expr {2.0 / $edges}] -duty [expr {1.0 / $edges}] -clock [get_clocks ck_int]

set activity "ck_int $edges rising edges per 1 us conversion, CLK 1 MHz with 250 ns high,\
tcp and tcn 0.5 and register outputs 0.125 transitions per ck_int period, the word's clock gate\
open one period in eleven, rst_n static, other nets propagated by OpenSTA"

# Write the report
set report $::env(REPORTS_DIR)/6_power_typ.rpt
set file [open $report w]
puts $file "Power at typ_1p20V_25C"
puts $file "activity: $activity"
close $file
report_power -digits 4 >> $report
puts "wrote $report"

# Write the clock-to-output table at typ
source [file join [file dirname [info script]] clock_to_output.tcl]
write_clock_to_output $::env(CLOCK_TO_OUTPUT_TABLE) {typ default}
