# ==============================================================================
# pdn.tcl  Power grid of the core block
# ==============================================================================

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The followpins are exactly the 0.30 um rails of the cells. A wider rail would
# bring a track 1 wire inside M1.e of the rail.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal3 Metal4}
add_pdn_ring -grid {grid} -layers {Metal3 Metal4} -widths {1.00} -spacings {0.60} -core_offsets {0.50}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins -extend_to_core_ring

# The rails meet the ring only beyond the row ends. A via stack inside a row
# would land beside the cells' own Metal2 and Via1 (M2.b, V1.b).
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
