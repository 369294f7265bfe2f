# wsd_buf_4 layout generator (Magic Tcl), whetstone-div specification, §3.
# Eight sites, one strip of six fingers: VSS/VDD | A | AN | A | VSS/VDD |
# AN | X | AN | VSS/VDD | AN | X | AN | VSS/VDD (columns and gates, left
# to right). The first stage (two fingers around the inner net AN's
# column) shares its right source with the four-finger output stage. A's
# gate contact and Via1 landing sit at site 0 on the gate track, over the
# first source column, and its poly bar joins both first-stage gates
# under AN's Metal1. AN reaches the output gates' contact, Gat.b right of
# the second gate, by a Metal1 strap on the gate track; the two X columns
# are joined by a strap M1.b above the NMOS sources. X's landing on
# track 5 at site 3, over the first X column.

namespace eval wsd_buf_4 {}

proc wsd_buf_4::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 8]
    set c $::wsd::rule::cont
    set sp $::wsd::rule::m1_space
    set enc $::wsd::rule::act_enc_cont
    set gy [v gate_y]
    set gl $::wsd::rule::gat_width
    set cols [columns [expr {[v edge_activ] + $enc + $c/2.0}] 7]
    set s [mos_strips $cols 0.74 1.12]
    set gates [dict get $s gates]
    set n [dict get $s n]; set pp [dict get $s p]
    # A: landing and gate contact at site 0, poly bar over both first-stage gates
    set a [grow_m1 [signal_pin A 0 [v gate_track]] up]
    set xa [expr {[v site_width] / 2.0}]
    gate_contact $xa $gy
    set g1 [lindex $gates 1]
    gate_bar $xa [expr {$g1 + $gl}]
    # AN: drain column, strap to the output gates' contact
    set dan [drain_column [lindex $cols 1] $n $pp]
    set pad [v gate_pad]
    set xi [expr {$g1 + $gl + $::wsd::rule::gat_space + $pad/2.0}]
    set mi [gate_contact_v $xi $gy]
    gate_bar [expr {$xi - $pad/2.0}] [expr {[lindex $gates end] + $gl}]
    rect m1 [lindex $dan 0] [expr {$gy - $c/2.0}] [lindex $mi 2] [expr {$gy + $c/2.0}]
    # sources: the first under A's landing, the second under AN's contact
    set strap_y0 [expr {[v nmos_top] - $enc + $::wsd::rule::m1_endcap + $sp}]
    foreach i {0 2 4 6} limit [list [expr {[lindex $a 1] - $sp}] [expr {[lindex $mi 1] - $sp}] "" ""] {
        rail_column n [lindex $cols $i] $n $limit
        rail_column p [lindex $cols $i] $pp
    }
    # X: two drain columns and their strap
    set x1 [drain_column [lindex $cols 3] $n $pp]
    set x2 [drain_column [lindex $cols 5] $n $pp]
    rect m1 [lindex $x1 0] $strap_y0 [lindex $x2 2] [expr {$strap_y0 + $::wsd::rule::m1_width}]
    signal_pin X 3 5
    return [list width $w height [v height]]
}
