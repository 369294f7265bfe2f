# wsd_and2_1 layout generator (Magic Tcl), whetstone-div specification, §3.
# Five sites, one strip of four contact columns and three gates (A, B, the
# inverter's): NMOS  N1 | A | (series node, no cut) | B | VSS | N1 | X,
#            PMOS VDD | A | N1                      | B | VDD | N1 | X,
# N1 being the NAND's output. A's and B's gate contacts sit on the gate
# track, each beside its Via1 landing (sites 1 and 2) and M1.b from its
# neighbours; N1 joins its NMOS column, its PMOS column and the
# inverter's gate contact (as high as Cnt.e allows) by a Metal1 strap
# M1.b above A's and B's Metal1, which the VDD columns' cuts clear by
# M1.b. The inverter's gate sits midway between the VSS/VDD column and
# the X column, which stands M1.b right of that contact. X's landing on
# track 5 at site 4.

namespace eval wsd_and2_1 {}

proc wsd_and2_1::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    set w [frame 5]
    set c $::wsd::rule::cont
    set sp $::wsd::rule::m1_space
    set enc $::wsd::rule::act_enc_cont
    set e $::wsd::rule::m1_endcap
    set pad [v gate_pad]
    set gy [v gate_y]
    set gl $::wsd::rule::gat_width
    set sw [v site_width]
    # the NAND's three columns at the contacted pitch
    lassign [columns [expr {[v edge_activ] + $enc + $c/2.0}] 3] x0 x1 x2
    set gA [expr {$x0 + [v contacted_pitch]/2.0 - $gl/2.0}]
    set gB [expr {$x1 + [v contacted_pitch]/2.0 - $gl/2.0}]
    # A: contact M1.b right of N1's NMOS column, its pad on gate A; its
    # Metal1 reaches the landing at site 1 and holds M1.d's area
    set xa [expr {$x0 + $c/2.0 + $sp + $c/2.0}]
    set ma [gate_contact_v $xa $gy]
    set la [signal_pin A 1 [v gate_track]]
    set ra [list [lindex $ma 0] [lindex $ma 1] [lindex $la 2] [lindex $ma 3]]
    rect m1 {*}$ra
    # B: contact M1.b right of A's landing; its pad clears A's by Gat.b
    set xb [expr {max([lindex $la 2] + $sp + $c/2.0, $xa + $pad + $::wsd::rule::gat_space)}]
    set mb [gate_contact_v $xb $gy]
    set lb [signal_pin B 2 [v gate_track]]
    set rb [grow_m1 [list [lindex $mb 0] [lindex $mb 1] [lindex $lb 2] [lindex $mb 3]] down]
    # N1 -> inverter gate: contact M1.b right of B's landing, its pad
    # Gat.b right of B's, as high as Cnt.e lets it sit below the PMOS
    set xi [expr {max([lindex $lb 2] + $sp + $c/2.0, $xb + $pad + $::wsd::rule::gat_space)}]
    set yi [expr {[v pmos_bottom] - $::wsd::rule::pcont_act - $c/2.0}]
    set mi [gate_contact_v $xi $yi]
    # X column M1.b right of that contact; the inverter's gate midway
    set x3 [snap [expr {[lindex $mi 2] + $sp + $c/2.0}]]
    set s [mos_strips [list $x0 $x1 $x2 $x3] 0.74 1.12]
    lassign [dict get $s gates] ga gb gi
    if {abs($ga - $gA) > 1e-6 || abs($gb - $gB) > 1e-6} { error "gates off the contacted pitch" }
    set n [dict get $s n]; set pp [dict get $s p]
    # poly: each pad to its gate
    rect poly [expr {$ga}] [expr {$gy - $pad/2.0}] [expr {$xa + $pad/2.0}] [expr {$gy + $pad/2.0}]
    rect poly [expr {$gb}] [expr {$gy - $pad/2.0}] [expr {$xb + $pad/2.0}] [expr {$gy + $pad/2.0}]
    rect poly [expr {$xi - $pad/2.0}] [expr {$yi - $pad/2.0}] [expr {$gi + $gl}] [expr {$yi + $pad/2.0}]
    # N1's strap M1.b above A's and B's Metal1
    set sy0 [expr {max([lindex $ra 3], [lindex $rb 3]) + $sp}]
    set sy1 [expr {$sy0 + $::wsd::rule::m1_width}]
    set n1n [sd_contacts n $x0 {*}$n]
    set n1p [sd_contacts p $x1 {*}$pp]
    rect m1 [lindex $n1n 0] [lindex $n1n 3] [lindex $n1n 2] $sy1
    rect m1 [lindex $n1n 0] $sy0 [lindex $mi 2] $sy1
    rect m1 [lindex $mi 0] [lindex $mi 1] [lindex $mi 2] $sy1
    join_m1 $n1p [list [lindex $n1p 0] $sy0 [lindex $n1p 2] $sy1]
    # VDD columns clear the strap; the VSS column clears B's Metal1
    rail_column p $x0 $pp [expr {$sy1 + $sp}]
    rail_column p $x2 $pp [expr {$sy1 + $sp}]
    rail_column n $x2 $n [expr {[lindex $rb 1] - $sp}]
    drain_column $x3 $n $pp
    signal_pin X 4 5
    return [list width $w height [v height]]
}
