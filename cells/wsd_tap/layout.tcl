# wsd_tap layout generator (Magic Tcl), whetstone-div specification, §3.
# tap_sites wide (config/row_template.tcl). Bottom: a substrate tie (psd)
# under the VSS rail, its Activ ptie_inset off every edge and its pSD
# clear of the band's stubs. Top: an NWell tie (nsd) under the VDD rail,
# between the stubs of the pSD band that the frame draws at both edges.
# Each tie has one contact column strapped to its rail on Metal1.

namespace eval wsd_tap {}

proc wsd_tap::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set sites [::wsd::row::value tap_sites]
    set w [frame $sites stubs]
    property LEFclass "CORE WELLTAP"  ;# the LEF class OpenROAD's tapcell places
    set xc [expr {$w / 2.0}]
    set enc $::wsd::rule::act_enc_cont_digital
    # substrate tie
    set pi [v ptie_inset]
    rect psd $pi $pi [expr {$w - $pi}] [v ptie_top]
    set m [contacts psc $xc [expr {$pi + $enc}] [expr {[v ptie_top] - $enc}]]
    to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3]
    # NWell tie
    set ni [v ntie_inset]
    rect nsd $ni [v ntie_bottom] [expr {$w - $ni}] [v ntie_top]
    set m [contacts nsc $xc [expr {[v ntie_bottom] + $enc}] [expr {[v ntie_top] - $enc}]]
    to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1]
    return [list width $w height [v height]]
}
