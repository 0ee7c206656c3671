# ==============================================================================
# final_timing.tcl: routed decoder timing at one Liberty corner
# ==============================================================================

# Run through the stock flow's 'make run' with PROLUX_CORNER set to slow or
# fast. Only that corner's Liberty is loaded, so no clock latency or derate
# mixes corners. The SPEF is the flow's own extraction of the final route.

set corner  $::env(PROLUX_CORNER)
set results $::env(RESULTS_DIR)

foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(PROLUX_SDC)

# The constraints hold the derate too. It is set again here so that the
# figures stay derated whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---- Report --------------------------------------------------------------------

puts "corner $corner"
report_units

puts "begin check_setup"
check_setup -verbose
puts "end check_setup"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---- Layout --------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set die   [$block getDieArea]
set logic 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr logic }
}
puts [format "die_um2 %.2f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
puts "logic_cells $logic"

check_antennas

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
