# Final timing of the routed sequencer with one Liberty file
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is set again here so that the figure never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3

puts "setup_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# latest output after the clk_g edge at the pin, for the architecture's budget
set ends [find_timing_paths -to [all_outputs] -path_delay max -group_path_count 1]
if { [llength $ends] != 1 } {
    error "no timed path to an output"
}
puts "output_ns = [format %.4f [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]]"
