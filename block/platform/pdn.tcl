# Power grid on the template's rails: met1 follow-pins (rail width and row height
# from the template), met4 straps, block power pins on met4.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(SLEWLAB_RAIL_WIDTH) \
  -pitch $::env(SLEWLAB_ROW_HEIGHT) -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {20.000} -offset {5.000}
add_pdn_connect -grid {grid} -layers {met1 met4}
