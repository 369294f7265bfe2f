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
    set xs [expr {[v edge_activ] + $enc + $c/2.0}]                ;# source column
    set xg [expr {$xs + $c/2.0 + $::wsd::rule::cont_gat}]         ;# gate, left edge
    set xd [expr {$xg + $::wsd::rule::gat_width + $::wsd::rule::cont_gat + $c/2.0}] ;# drain column
    set x1 [expr {$xd + $c/2.0 + $enc}]
    lassign [diffusion n [v edge_activ] $x1 0.42] n0 n1
    lassign [diffusion p [v edge_activ] $x1 1.245] p0 p1
    gate $xg $n0 $p1
    # sources to their rails
    set m [sd_contacts n $xs $n0 $n1]
    to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3]
    set m [sd_contacts p $xs $p0 $p1]
    to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1]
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
