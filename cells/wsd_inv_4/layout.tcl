# wsd_inv_4 layout generator (Magic Tcl), whetstone-div specification, §3.
# 6 sites: 4 fingers, sources at both ends and between the drains; the
# shared inverter drawing (::wsd::rowdraw::inverter in flow/magic/row.tcl)
# puts A's gate contact at site 0 on the gate track and Y's Via1 landing on
# track 5 at site 1. Every band and margin is the row template's.

namespace eval wsd_inv_4 {}

proc wsd_inv_4::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    return [inverter 6 4 0.74 1.12]
}
