# The bias block's clock buffer drives the eight flops directly, as it does the phase driver's
# latches. The tree that CTS builds for them (three clock buffers) drew 41 uA at tt, more than the
# active current row leaves, and put 0.46 ns of latency into every output path.
set clock_buffers {}
foreach cell [get_cells -quiet clkbuf_*] {
    lappend clock_buffers [get_full_name $cell]
}
if { [llength $clock_buffers] == 0 } {
    error "CTS built no clock buffer to remove"
}
remove_buffers $clock_buffers
if { [llength [get_cells -quiet clkbuf_*]] != 0 } {
    error "clock buffers left after remove_buffers"
}

# repair against the clock as it now is, as the stock CTS step does when its own repair is on
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
