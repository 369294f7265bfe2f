# wsd_inv_1 layout generator (Magic Tcl), whetstone-div specification, §3.
# Three sites, one finger: the shared inverter drawing
# (::wsd::rowdraw::inverter in flow/magic/row.tcl) puts the source column
# to the rails, the drain column (Y) in the middle, A's gate contact on
# the gate track at site 0 and Y's Via1 landing on track 5 at site 1.
# Every band and margin is the row template's (config/row_template.tcl).

namespace eval wsd_inv_1 {}

proc wsd_inv_1::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    return [inverter 3 1 0.74 1.12]
}
