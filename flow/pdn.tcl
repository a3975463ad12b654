# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# FOLLOWPIN RAILS
# No ring: the rails are tied by TopMetal1 straps, which carry the pins and leave Metal2 to
# Metal5 to the signals; the pixel tile's own grid lands on them.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.8} -pitch {25.2} -offset {6.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
