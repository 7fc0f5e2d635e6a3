# Placement: wirelength-driven (no timing-driven mode: no buffering, no clock tree, the power
# clocks stay plain nets), then legalisation.
# DSCRL cells get DSCRL_PAD free sites on each side. Over a DSCRL cell every vertical (met2)
# track crosses the cell's PCH/PCL bars, so its pins escape on met1 to met2 tracks beside it;
# without the gap the detailed router left met1 shorts across the rails and met2 shorts to the
# bars (allcells: 21 violations after 6 passes, stuck at 6 after 13; with 2 sites: 0 after 11).
set dscrl_masters {}
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        if {[string match *__dscrl_* [$m getName]]} { lappend dscrl_masters [$m getName] }
    }
}
if {[llength $dscrl_masters] > 0 && $DSCRL_PAD > 0} {
    set_placement_padding -masters $dscrl_masters -left $DSCRL_PAD -right $DSCRL_PAD
}
global_placement -density $PLACE_DENSITY
detailed_placement
optimize_mirroring
check_placement -verbose
