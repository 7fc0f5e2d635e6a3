# VPWR/VGND: met1 follow-pins on the cells' 0.48 um rails, met4 straps, block pins on met4.
# The power clocks are NOT power nets here: they are ordinary top-level nets to the cells' met2
# PCH/PCL bars (pdngen cannot connect to in-cell met2 bars, the router skips USE POWER nets).
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width $PDN_M4_WIDTH -pitch $PDN_M4_PITCH -offset $PDN_M4_OFFSET
add_pdn_connect -grid core -layers {met1 met4}
pdngen
