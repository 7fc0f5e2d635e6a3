# Layer and via RC of splitclock_sc12t blocks, from the kit's numbers (no value typed here):
# - wires: the OpenRCX rules of the kit ($RCX_RULES, sky130A's rules.openrcx.sky130A.<corner>.calibre;
#   its *.spef_extractor files give about half the capacitance). For each routing layer the
#   "Metal N OVER 0" table (over substrate, the layer's minimum width) is read at the spacing of
#   two neighbours on adjacent tracks (tech LEF pitch - width), interpolated linearly:
#   C = 2 (coupling + fringe) per um (both edges); R from the "Metal N RESOVER 0" table (the
#   resistance per um at the layer's minimum width);
# - vias: the RESISTANCE of each cut layer in the kit's tech LEF (ohm -> kohm, the Liberty unit).
# Units: pF/um and kohm/um, as set_layer_rc expects with our Liberty units.
proc sc12t_rcx_table {file title} {
  # rows {dist cc fringe res} of the table <title> ("Metal 2 OVER 0") of an OpenRCX rules file
  set fh [open $file r]
  set rows {}
  set inside 0
  while {[gets $fh line] >= 0} {
    set line [string trim $line]
    if {$line eq $title} { set inside 1; continue }
    if {$inside && [string match "DIST count*" $line]} { continue }
    if {$inside && $line eq "END DIST"} { break }
    if {$inside && [llength $line] == 4} { lappend rows $line }
  }
  close $fh
  if {[llength $rows] == 0} {
    utl::error FLW 1202 "setRC: no '$title' table in $file"
  }
  return $rows
}
proc sc12t_interp {rows dist col} {
  set prev [lindex $rows 0]
  if {$dist <= [lindex $prev 0]} { return [lindex $prev $col] }
  foreach r [lrange $rows 1 end] {
    if {[lindex $r 1] == 0} { break }         ;# the isolated-wire row (no coupling) ends the table
    if {$dist <= [lindex $r 0]} {
      set f [expr {($dist - [lindex $prev 0]) / ([lindex $r 0] - [lindex $prev 0])}]
      return [expr {[lindex $prev $col] + $f * ([lindex $r $col] - [lindex $prev $col])}]
    }
    set prev $r
  }
  return [lindex $prev $col]
}
set sc12t_rcx $::env(RCX_RULES)
set sc12t_tech [ord::get_db_tech]
set sc12t_dbu [expr {double([$sc12t_tech getDbUnitsPerMicron])}]
set sc12t_metal 0
foreach layer {li1 met1 met2 met3 met4 met5} {
  incr sc12t_metal
  set l [$sc12t_tech findLayer $layer]
  set space [expr {([$l getPitch] - [$l getWidth]) / $sc12t_dbu}]
  set rows [sc12t_rcx_table $sc12t_rcx "Metal $sc12t_metal OVER 0"]
  set c [expr {2.0 * ([sc12t_interp $rows $space 1] + [sc12t_interp $rows $space 2])}]
  set r [lindex [lindex [sc12t_rcx_table $sc12t_rcx "Metal $sc12t_metal RESOVER 0"] 0] 3]
  set_layer_rc -layer $layer -capacitance $c -resistance $r
}
foreach via {mcon via via2 via3 via4} {
  set_layer_rc -via $via -resistance [expr {[[$sc12t_tech findLayer $via] getResistance] / 1000.0}]
}
set_wire_rc -signal -layer met1
set_wire_rc -clock -layer met3
