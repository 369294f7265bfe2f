# wsd_tielo layout generator (Magic Tcl), whetstone-div specification, §3.
# Three sites (the fewest that hold a contact, a gate and a contact side
# by side): source columns at the left to the rails, one gate across both
# bands, drain columns at the right. The PMOS drain column comes down to
# the gate contact, which makes the PMOS a diode and holds the gate (net
# G) high; the NMOS drain column is LO, its Via1 landing on track 2 at
# site 1. Every band and margin is the row template's.

namespace eval wsd_tielo {}

proc wsd_tielo::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 3]
    property LEFclass "CORE TIELOW"  ;# the LEF class of a tie-low cell
    set c $::wsd::rule::cont
    set enc $::wsd::rule::act_enc_cont
    # source column, one gate, drain column: the shared strips (row.tcl)
    set cols [columns [expr {[v edge_activ] + $enc + $c/2.0}] 2]
    lassign $cols xs xd
    set s [mos_strips $cols 0.77 0.42]
    lassign [dict get $s n] n0 n1
    lassign [dict get $s p] p0 p1
    set xg [lindex [dict get $s gates] 0]
    rail_column n $xs [list $n0 $n1]
    rail_column p $xs [list $p0 $p1]
    # G: the gate contact as high between the bands as Gat.d and Cnt.e
    # (§5.8, §5.14) let it sit under the PMOS, so its Metal1 keeps M1.b
    # (§5.16) from LO's column below; endcaps along y, in line with the
    # PMOS drain column it joins.
    set gy [expr {[v pmos_bottom] - max([v gate_pad]/2.0 + $::wsd::rule::gat_act_space, \
        $c/2.0 + $::wsd::rule::pcont_act)}]
    set dp [sd_contacts p $xd $p0 $p1]
    set g [gate_contact_v $xd $gy]
    set pad [v gate_pad]
    rect poly $xg [expr {$gy - $pad/2.0}] $xd [expr {$gy + $pad/2.0}]
    join_m1 $g $dp
    # LO: the NMOS drain column; the band is full, so its cuts start where
    # its Metal1 keeps M1.b (§5.16) from the VSS rail
    set cb [expr {[v rail_width]/2.0 + $::wsd::rule::m1_space + $::wsd::rule::m1_endcap}]
    contacts ndc $xd [expr {max($n0 + $enc, $cb)}] [expr {$n1 - $enc}]
    signal_pin LO 1 2
    return [list width $w height [v height]]
}
