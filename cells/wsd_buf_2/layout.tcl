# wsd_buf_2 layout generator (Magic Tcl), whetstone-div specification, §3.
# Five sites, one strip: AN | A | VSS/VDD | AN | X | AN | VSS/VDD (columns
# and gates, left to right): the first stage's drain column (the inner
# net AN) at the left end, its source shared with the two-finger output
# stage. A's gate contact stands left of the AN column, joined to its gate
# by poly under AN's Metal1; AN's column is the closest it may be to that
# contact (M1.b), which leaves no room for A's Via1 landing beside it on
# the gate track, so A's Metal1 rises to its landing on track 7 (above
# AN's PMOS cuts). AN reaches the output gates' contact by a Metal1 strap
# on the gate track. X's landing on track 5 at site 3.

namespace eval wsd_buf_2 {}

proc wsd_buf_2::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 5]
    set c $::wsd::rule::cont
    set sp $::wsd::rule::m1_space
    set e $::wsd::rule::m1_endcap
    set enc $::wsd::rule::act_enc_cont
    set gy [v gate_y]
    set gl $::wsd::rule::gat_width
    # A's contact at site 0; its Metal1 column (endcaps along y) M1.b
    # left of AN's column.
    set xa [expr {[v site_width] / 2.0}]
    set ma [gate_contact_v $xa $gy]
    set xd [expr {[lindex $ma 2] + $sp + $c/2.0}]
    set cols [columns $xd 4]
    lassign $cols xan xs1 xx xs2
    set s [mos_strips $cols 0.74 1.12]
    lassign [dict get $s gates] g1 g2 g3
    set n [dict get $s n]; set pp [dict get $s p]
    gate_bar $xa [expr {$g1 + $gl}]
    set la [signal_pin A 0 7]
    rect m1 [lindex $ma 0] [lindex $ma 1] [lindex $ma 2] [lindex $la 3]
    # AN: drain column (its PMOS cuts stop M1.b below A's landing), then
    # the output stage's gate contact, Gat.b right of the first gate
    set dn [sd_contacts n $xan {*}$n]
    set dp [contacts pdc $xan [expr {[lindex $pp 0] + $enc}] \
        [expr {min([lindex $pp 1] - $enc, [lindex $la 1] - $sp - $e)}]]
    join_m1 $dn $dp
    set pad [v gate_pad]
    set xi [expr {$g1 + $gl + $::wsd::rule::gat_space + $pad/2.0}]
    set mi [gate_contact_v $xi $gy]
    gate_bar [expr {$xi - $pad/2.0}] [expr {$g3 + $gl}]
    rect m1 [lindex $dn 0] [expr {$gy - $c/2.0}] [lindex $mi 2] [expr {$gy + $c/2.0}]
    # sources: NMOS cuts M1.b below AN's contact Metal1
    foreach x [list $xs1 $xs2] {
        rail_column n $x $n [expr {[lindex $mi 1] - $sp}]
        rail_column p $x $pp
    }
    drain_column $xx $n $pp
    signal_pin X 3 5
    return [list width $w height [v height]]
}
