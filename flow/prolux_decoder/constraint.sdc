# ==============================================================================
# constraint.sdc: prolux_decoder timing on the recovered clock
# ==============================================================================

# ---- Clock ---------------------------------------------------------------------
# rx_clk rises t_d after each received rising edge and stays high for about
# t_d. The waveform takes the bit period and the shortest t_d of the budget,
# because the falling edge is the one every register uses.

set bit_period   3125.0
set shortest_td   800.0

create_clock -name rx_clk -period $bit_period -waveform [list 0 $shortest_td] [get_ports rx_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Drivers and loads ---------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# ---- Inputs --------------------------------------------------------------------
# rx_data comes from the sampling flip-flop in prolux_rx, which is clocked by
# the same line output as the rx_clk port. It therefore counts from the port
# edge and not from the registers' mean clock arrival. The 1 to 20 ns window
# is assumed, not measured. Neither end binds, because setup has the whole
# high time and the hold check is against the falling edge 2.3 us earlier.

set_input_delay -clock rx_clk -max 20.0 [get_ports rx_data]
set_input_delay -clock rx_clk -min  1.0 [get_ports rx_data]

# rst_n is the power-on reset and has no relation to rx_clk. Every register's
# first value after reset equals its reset value except history[0], so a
# release next to a falling edge costs the start search one bit at most. The
# reset net is bounded by the shortest high time instead, so that a release
# during the high phase reaches every register before the falling edge. The
# zero input delay only marks the port as timed, since the bound replaces its
# relation to the clock.
set_input_delay -clock rx_clk 0.0 [get_ports rst_n]
set_max_delay $shortest_td -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Outputs -------------------------------------------------------------------
# The mote's logic takes the strobes on its own next falling edge of rx_clk,
# with up to half a bit period of decoding ahead of its registers.

set_output_delay -clock rx_clk -clock_fall -max [expr {$bit_period / 2}] [all_outputs]
set_output_delay -clock rx_clk -clock_fall -min 0.0 [all_outputs]

# ---- Derate --------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
