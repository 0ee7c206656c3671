# ==============================================================================
# post_grt.tcl: constraints again after global route
# ==============================================================================

# write_ref_sdc.tcl has just recreated rx_clk from its period alone, which
# moves the falling edge to mid-period. Reading the constraints again keeps
# the real waveform in 5_1_grt.sdc and every stage after it.
set ::clock_tree_built 1
read_sdc $::env(PROLUX_SDC)
