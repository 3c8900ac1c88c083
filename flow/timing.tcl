# Final timing of the routed sequencer with one Liberty file
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is set again here so that the figure never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# flow/run.py fails on any line between the two markers
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# check_setup misses an output that has a hold bound and no setup bound, so every endpoint is
# asked for both. An endpoint under a false path has no path at all and is not counted.
foreach check {max min} {
    set loose {}
    foreach pin [sta::endpoints] {
        foreach end [find_timing_paths -to $pin -path_delay $check -unconstrained] {
            if { [$end is_unconstrained] } {
                lappend loose [get_full_name $pin]
            }
        }
    }
    puts "unconstrained_$check = [llength $loose] [lsort $loose]"
}

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3

puts "setup_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# latest output after the clk_g edge at the pin
set ends [find_timing_paths -to [all_outputs] -path_delay max -group_path_count 1]
if { [llength $ends] != 1 } {
    error "no timed path to an output"
}
puts "output_ns = [format %.4f [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]]"
