# wsd_inv_2 layout generator (Magic Tcl), whetstone-div specification, §3.
# 4 sites: 2 fingers, sources at both ends and between the drains; the
# shared inverter drawing (::wsd::rowdraw::inverter in flow/magic/row.tcl)
# puts A's gate contact at site 0 on the gate track and Y's Via1 landing on
# track 5 at site 1. Every band and margin is the row template's.

namespace eval wsd_inv_2 {}

proc wsd_inv_2::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    return [inverter 4 2 0.74 1.12]
}
