# wsd_tiehi layout generator (Magic Tcl), whetstone-div specification, §3.
# Three sites (the fewest that hold a contact, a gate and a contact side
# by side): source columns at the left to the rails, one gate across both
# bands, drain columns at the right. The NMOS drain column rises to the
# gate contact on the gate track, which makes the NMOS a diode and holds
# the gate (net G) low; the PMOS drain column is HI, its Via1 landing on
# track 5 at site 1. Every band and margin is the row template's.

namespace eval wsd_tiehi {}

proc wsd_tiehi::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 3]
    property LEFclass "CORE TIEHIGH"  ;# the LEF class of a tie-high cell
    set c $::wsd::rule::cont
    set enc $::wsd::rule::act_enc_cont
    # source column, one gate, drain column: the shared strips (row.tcl)
    set cols [columns [expr {[v edge_activ] + $enc + $c/2.0}] 2]
    lassign $cols xs xd
    set s [mos_strips $cols 0.42 1.245]
    lassign [dict get $s n] n0 n1
    lassign [dict get $s p] p0 p1
    set xg [lindex [dict get $s gates] 0]
    rail_column n $xs [list $n0 $n1]
    rail_column p $xs [list $p0 $p1]
    # G: the gate contact straight above the NMOS drain column (endcaps
    # along y, in line with the column), poly from the gate to its pad
    set dn [sd_contacts n $xd $n0 $n1]
    set g [gate_contact_v $xd [v gate_y]]
    gate_bar $xg $xd
    join_m1 $dn $g
    # HI: the PMOS drain column, clear of G's Metal1 by the gap between the bands
    sd_contacts p $xd $p0 $p1
    signal_pin HI 1 5
    return [list width $w height [v height]]
}
