# wsd_fill_2 layout generator (Magic Tcl), whetstone-div specification, §3.
# Nothing but the row frame, 2 sites wide: both rails with their pins,
# the NWell and the pSD band edge to edge (config/row_template.tcl), so
# the row's wells and rails run through it. LEF CLASS CORE SPACER, the
# LEF class of filler cells.

namespace eval wsd_fill_2 {}

proc wsd_fill_2::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 2]
    property LEFclass "CORE SPACER"
    return [list width $w height [v height]]
}
