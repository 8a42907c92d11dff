# Power grid of padtempadc_ctrl on the switched supply

# Tie every cell to VDDL and VSS
# The header switch outside the block feeds VDDL from VDD, so no cell of the
# block may reach VDD. The taps tie the n-wells to VDDL too.
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# One domain
set_voltage_domain -name {CORE} -power {VDDL} -ground {VSS}

# Rails and straps as in the platform's grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
