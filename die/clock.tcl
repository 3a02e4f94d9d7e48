# ==============================================================================
# clock.tcl  Clock step without a clock tree
# ==============================================================================

# Stands in for the flow's clock tree synthesis, which needs a buffer that the
# library does not have yet. The clock port drives every register directly,
# so the clock is propagated over the placed net and its skew is reported.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_place.odb 3_place.sdc

# propagated clock
set_propagated_clock [all_clocks]
estimate_parasitics -placement
report_clock_skew
report_checks -path_delay min_max -format full_clock_expanded

write_db  $::env(RESULTS_DIR)/4_1_cts.odb
write_sdc -no_timestamp $::env(RESULTS_DIR)/4_cts.sdc
