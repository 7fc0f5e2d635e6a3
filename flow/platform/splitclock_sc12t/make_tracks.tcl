# Routing tracks of splitclock_sc12t (tech/sky130/README.md, track plan). The pitches and offsets
# are the template's (tech/sky130/template.yaml, passed in by config.mk as SC12T_TRACK_*):
# - li1, met1, met2: horizontal tracks 0.17 + 0.34 n above each row edge (12 in a 4.08 um row),
#   vertical tracks on the site edges, both counted from the core's lower-left corner so every
#   row gets the tracks the cells were drawn for;
# - met3..met5: the tech LEF's own pitch and offset.
set sc12t_tech [ord::get_db_tech]
set sc12t_dbu [$sc12t_tech getDbUnitsPerMicron]
set sc12t_core [[ord::get_db_block] getCoreArea]
set sc12t_cx [expr {[$sc12t_core xMin] / double($sc12t_dbu)}]
set sc12t_cy [expr {[$sc12t_core yMin] / double($sc12t_dbu)}]
proc sc12t_offset {origin offset pitch} { return [expr {fmod($origin + $offset, $pitch)}] }
foreach layer {li1 met1 met2} {
  make_tracks $layer \
    -x_offset [sc12t_offset $sc12t_cx $::env(SC12T_TRACK_OFFSET_V) $::env(SC12T_TRACK_PITCH_V)] \
    -x_pitch $::env(SC12T_TRACK_PITCH_V) \
    -y_offset [sc12t_offset $sc12t_cy $::env(SC12T_TRACK_OFFSET_H) $::env(SC12T_TRACK_PITCH_H)] \
    -y_pitch $::env(SC12T_TRACK_PITCH_H)
}
foreach layer {met3 met4 met5} {
  set l [$sc12t_tech findLayer $layer]
  set p [expr {[$l getPitch] / double($sc12t_dbu)}]
  set o [expr {[$l getOffset] / double($sc12t_dbu)}]
  make_tracks $layer -x_offset $o -x_pitch $p -y_offset $o -y_pitch $p
}
