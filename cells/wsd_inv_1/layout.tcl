# wsd_inv_1 layout generator (Magic Tcl), whetstone-div specification, §3.
# Three sites: source column (x = 0.255) to the rails, one gate, the drain
# column (Y) in the middle; A's gate contact on the gate track at the
# first site centre, Y's Via1 landing on track 5 at the second. Every
# band and margin is the row template's (config/row_template.tcl).

namespace eval wsd_inv_1 {}

proc wsd_inv_1::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 3]
    set c $::wsd::rule::cont
    set enc $::wsd::rule::act_enc_cont
    set xs [expr {[v edge_activ] + $enc + $c/2.0}]            ;# source column
    set xg [expr {$xs + $c/2.0 + $::wsd::rule::cont_gat}]     ;# gate, left edge
    set xd [expr {$xg + 0.13 + $::wsd::rule::cont_gat + $c/2.0}] ;# drain column
    set x1 [expr {$xd + $c/2.0 + $enc}]
    lassign [diffusion n [v edge_activ] $x1 0.74] n0 n1
    lassign [diffusion p [v edge_activ] $x1 1.12] p0 p1
    gate $xg $n0 $p1
    # A: gate contact at site 0 on the gate track, joined to the gate by poly
    set a [grow_m1 [signal_pin A 0 [v gate_track]] up]
    gate_contact [expr {[v site_width] / 2.0}] [v gate_y]
    set pad [v gate_pad]
    rect poly [expr {[v site_width] / 2.0}] [expr {[v gate_y] - $pad/2.0}] [expr {$xg + 0.13}] [expr {[v gate_y] + $pad/2.0}]
    # sources: the NMOS column stops M1.b below A's landing
    set top [expr {[lindex $a 1] - $::wsd::rule::m1_space - $::wsd::rule::m1_endcap}]
    set m [contacts ndc $xs [expr {$n0 + $enc}] $top]
    to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3]
    set m [sd_contacts p $xs $p0 $p1]
    to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1]
    # drain: one Metal1 column from the NMOS to the PMOS contacts, Y on it
    set dn [sd_contacts n $xd $n0 $n1]
    set dp [sd_contacts p $xd $p0 $p1]
    join_m1 $dn $dp
    signal_pin Y 1 5
    return [list width $w height [v height]]
}
