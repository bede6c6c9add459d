# GLOBAL CONNECTIONS
# The block's 1.8 V supply is the macro's VDDL, so it must not be called VDD,
# which is the macro's 3.3 V rail.
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# VOLTAGE DOMAIN
set_voltage_domain -name {CORE} -power {VDDL} -ground {VSS}

# STANDARD CELL GRID
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
