# =============================================================================
# cts_post.tcl  Delay line back on CLK, then timing repair
# =============================================================================

$::delay_input connect $::clk_port_net
[$::delay_input getInst] setDoNotTouch 1
set_propagated_clock [all_clocks]

# repair, with the taps back in the timing graph
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
