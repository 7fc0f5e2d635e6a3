# splitclock_sc12t block flow: plain OpenROAD Tcl, one run from netlist to routed DEF.
# Driven by src/cellaudit/block/run.py (make block), which sets these environment variables:
#   BLOCK_CONFIG  flow/<block>/config.tcl      TECH_LEF  $PDK_ROOT/.../sky130_fd_sc_hd__nom.tlef
#   CELL_LEF      lib/splitclock_sc12t.lef     LIBS      Liberty files (space separated)
#   NETLIST       the block's Verilog          OUT_DIR   build/block/<block>
#   TAP_DIST      tapcell -distance (um), from the tap reach rule (LU.2/LU.3) and the template
#   THREADS       cores available to this process
set flow_dir [file dirname [file normalize [info script]]]
source $::env(BLOCK_CONFIG)
# threads for the router: the cores this run may use (run.py), never more (spin-waiting threads)
set_thread_count $::env(THREADS)
set out $::env(OUT_DIR)
file mkdir $out

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design $DESIGN

source $flow_dir/floorplan.tcl
source $flow_dir/pdn.tcl
source $flow_dir/place.tcl
source $flow_dir/route.tcl

# figures for the summary (parsed by cellaudit.block.run)
report_design_area
puts "FLOW_CORE_UM2 [expr {[$core dx] * [$core dy] / double($dbu) / $dbu}]"
set die [$block getDieArea]
puts "FLOW_DIE_UM [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"

write_def $out/$DESIGN.def
write_verilog -include_pwr_gnd $out/$DESIGN.pg.v
write_db $out/$DESIGN.odb
puts "FLOW_DONE $DESIGN"
