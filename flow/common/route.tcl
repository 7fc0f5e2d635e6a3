# Routing met1..met4 (pins are li1, reached through mcon), then fillers and decaps in the gaps.
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose
detailed_route -output_drc $out/$DESIGN.droute.rpt -verbose 1
set lib splitclock_sc12t
filler_placement [list ${lib}__decap_8 ${lib}__decap_4 ${lib}__fill_4 ${lib}__fill_2 ${lib}__fill_1]
check_placement -verbose
# fillers come after pdngen's global_connect: connect their supply pins too
global_connect
