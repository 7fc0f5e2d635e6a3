# Floorplan on our site, tracks per tech/sky130/README.md (track plan), pins, tap cells.
set lib splitclock_sc12t
initialize_floorplan -site sc12t -utilization $CORE_UTIL -aspect_ratio $ASPECT \
    -core_space $CORE_MARGIN

# Tracks start at the core's lower-left corner so every row gets the same 12 horizontal tracks
# (0.17 + 0.34 n) and the vertical tracks sit on the site edges (0.46 n), as the cells expect.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set cx [expr {[$core xMin] / double($dbu)}]
set cy [expr {[$core yMin] / double($dbu)}]
proc trk_off {origin offset pitch} { return [expr {fmod($origin + $offset, $pitch)}] }
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset [trk_off $cx 0.0 0.46] -x_pitch 0.46 \
                       -y_offset [trk_off $cy 0.17 0.34] -y_pitch 0.34
}
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92

# Tap cells: TAP_DIST comes from the tap reach (LU.2/LU.3) so every diffusion is within reach.
tapcell -distance $::env(TAP_DIST) -tapcell_master ${lib}__tap_1
