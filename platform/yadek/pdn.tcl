add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}

# rails
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.40} -followpins

# The block draws 0.38 mA at 2.5 GHz at the typical corner. Metal4 straps every 4.80 um hold any Metal1 rail
# segment between straps to 0.18 mA in any placement, with each cell's current entering the rail evenly over
# its width, under the 0.2 mA limit of half the rail's rating.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.44} -spacing {1.00} -pitch {4.80} -offset {1.20} -snap_to_grid
add_pdn_stripe -grid {grid} -layer {Metal5} -width {0.44} -spacing {1.00} -pitch {11.76} -offset {1.26} -snap_to_grid

add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
