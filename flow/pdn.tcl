# galcal power grid

# supply nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails and TopMetal1 straps
# The straps are placed at a 20.16 um pitch without a ring, because the stock grid's
# ring and 75.6 um pitch do not fit a core this small (PDN-0185). The block's supply
# pins are the straps.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}

# cut rows as the stock grid does
cut_rows
