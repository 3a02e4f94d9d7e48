# ==============================================================================
# resize.tcl  Placement step without buffer insertion or resizing
# ==============================================================================

# Stands in for the flow's resize step, whose repair_design needs a buffer
# that the library does not have yet. It reports the electrical limits and
# passes the placement on unchanged.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_3_place_gp.odb 2_floorplan.sdc

# electrical limits
estimate_parasitics -placement
report_check_types -max_slew -max_capacitance -max_fanout -violators

write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
