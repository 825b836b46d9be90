source $::env(PLATFORM_DIR)/slice.tcl

# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# VOLTAGE DOMAIN
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# CORE GRID
# A pair of Metal4 straps every 19.2 um is plenty for a block of a few hundred cells,
# and leaves Metal5 to signal routing.
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {core} -layer $slice_rail_layer -width $slice_rail_width -followpins
add_pdn_stripe -grid {core} -layer {Metal4} -width {1.2} -spacing {1.2} -pitch {19.2} -offset {4.8}
add_pdn_connect -grid {core} -layers [list $slice_rail_layer Metal4]
