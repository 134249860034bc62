# Power grid of a reference adder. The platform's grid puts its first met4 strap 13.6 um into the core,
# which a core of under 30 um cannot hold, so the straps here repeat every 13.6 um from 3.4 um in. Rails
# on met1 follow the rows; met4 and met5 carry VDD and VSS, with the block's supply pins on met5.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.600} -offset {3.400}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {13.600} -offset {3.400}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
