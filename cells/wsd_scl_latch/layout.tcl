# wsd_scl_latch layout generator (Magic Tcl), whetstone-div specification, §4.
#
# Source-coupled-logic D-latch: rppd loads, tracking pair, cross-coupled hold
# pair, clock pair and tail, all sg13_lv_nmos, drawn by paint (no kit cell).
# Floorplan, bottom to top:
#   VSS rail (Metal1) over a substrate tap strip; VBIAS on its own Metal3
#   track; the tail device on the left, its two gate fingers joined by a
#   poly bar under it; the clock pair row with CK/CKN poly bars under it;
#   the ntrk/nlat Metal2 buses; the tracking and hold pairs with their gate
#   contacts above; the two load resistors; the VDD rail.
#   Q on Metal2, QN crosses it on Metal3.
#
# The parameters, their defaults and ranges and the port order are the
# description's (cells/wsd_scl_latch/cell.tcl). Used through
# ::wsd::paint::draw_cell (flow/magic/paint.tcl), which loads the edit cell,
# passes the validated parameter dict and checks the pins against the
# description; finger counts (tracking pair 2, hold pair 1, clock pair 2,
# tail 2) are fixed by the floorplan's routing.

namespace eval wsd_scl_latch {}

proc wsd_scl_latch::draw {p} {
    namespace import -force ::wsd::paint::*
    dict with p {}
    set lmin $::wsd::rule::gat_width
    set fw_pair  [expr {$pair_w / 2.0}]
    set fw_latch $latch_w
    set fw_clk   [expr {$clk_w / 2.0}]
    set fw_tail  [expr {$tail_w / 2.0}]
    set pitch    [expr {$lmin + 2*$::wsd::rule::cont_gat + $::wsd::rule::cont}]
    # outer source/drain region of a row (as nmos_row draws it)
    set end      [expr {$::wsd::rule::act_enc_cont + $::wsd::rule::cont + $::wsd::rule::cont_gat}]
    set trk 0.30           ;# Metal2/Metal3 track width
    set pad 0.30           ;# contact and via pad side

    # ---- vertical plan (um) ----
    set rail_h    0.50
    set bar_lo    0.85     ;# VBIAS track, tail gate bar and CK bar
    set bar_hi    [expr {$bar_lo + $pad + 0.30}]          ;# CKN bar
    set y_tail    [expr {$bar_lo + $pad + 0.20}]
    set y_clk     [expr {$bar_hi + $pad + 0.20}]
    set y_clk1    [expr {$y_clk + $fw_clk}]
    set bus_ntrk  [expr {$y_clk1 + 0.30 + $trk/2.0}]
    set bus_nlat  [expr {$bus_ntrk + $trk + 0.30}]
    set y_pair    [expr {$bus_nlat + $trk/2.0 + 0.30}]
    # gate contacts 0.20 um above each pair's diffusion
    set y_gate_d  [expr {$y_pair + $fw_pair + 0.20 + $pad/2.0}]   ;# tracking pair
    set y_gate    [expr {$y_pair + $fw_latch + 0.20 + $pad/2.0}]  ;# hold pair
    set y_res0    [expr {max(max($y_gate, $y_gate_d) + $pad/2.0 + 0.65 + 0.43, $y_tail + $fw_tail + 0.60 + 0.43)}]
    set y_res1    [expr {$y_res0 + $rl_l}]
    set y_vdd0    [expr {$y_res1 + 0.43 + 0.45}]
    set height    [expr {$y_vdd0 + $rail_h}]

    # ---- horizontal plan ----
    set x_tail 0.40
    set x_clk  [expr {$x_tail + 2*$end + 2*$tail_l + $pitch - $lmin + 0.60}]
    set x_pair [expr {$x_clk + $pitch}]
    set x_latch [expr {$x_pair + 2*$end + 4*$lmin + 3*($pitch - $lmin) + 0.25}]

    # ---- tail: [VSS | VBIAS | ntail | VBIAS | VSS] ----
    set t [nmos_row $x_tail $y_tail $fw_tail $tail_l 2 $bar_lo [expr {$y_tail + $fw_tail + $::wsd::rule::gat_endcap}]]
    lassign [dict get $t centres] t_s0 t_d t_s1
    rect poly [lindex [dict get $t gx0] 0] $bar_lo [lindex [dict get $t gx1] 1] [expr {$bar_lo + $pad}]
    set yb [expr {$bar_lo + $pad/2.0}]
    poly_contact $t_d $yb
    via_stack $t_d $yb $pad
    set mw [dict get $t mw]
    foreach s [list $t_s0 $t_s1] {
        rect m1 [expr {$s - $mw/2.0}] 0 [expr {$s + $mw/2.0}] [dict get $t my1]
    }

    # ---- clock pair: [ntrk | CK | ntail | CKN | nlat | CKN | ntail | CK | ntrk] ----
    set c [nmos_row $x_clk $y_clk $fw_clk $lmin 4 $bar_lo [expr {$y_clk1 + $::wsd::rule::gat_endcap}]]
    lassign [dict get $c centres] c_r0 c_r1 c_r2 c_r3 c_r4
    set cgx0 [dict get $c gx0]; set cgx1 [dict get $c gx1]
    # CKN fingers 1,2 stop at the upper bar; CK fingers 0,3 reach the lower bar
    box [snap [lindex $cgx0 1]]um [snap $bar_lo]um [snap [lindex $cgx1 2]]um [snap [expr {$bar_hi - 0.001}]]um
    erase poly
    rect poly [lindex $cgx0 1] $bar_hi [lindex $cgx1 2] [expr {$bar_hi + $pad}]
    rect poly [lindex $cgx0 0] $bar_lo [lindex $cgx1 3] [expr {$bar_lo + $pad}]
    poly_contact $c_r2 [expr {$bar_hi + $pad/2.0}]
    poly_contact $c_r1 $yb

    # ---- tracking pair [ntrk | D | QN | D | ntrk | DN | Q | DN | ntrk] ----
    set gtop [expr {$y_gate_d + $pad/2.0}]
    set d [nmos_row $x_pair $y_pair $fw_pair $lmin 4 [expr {$y_pair - $::wsd::rule::gat_endcap}] $gtop]
    lassign [dict get $d centres] d_r0 d_r1 d_r2 d_r3 d_r4
    set dgx0 [dict get $d gx0]; set dgx1 [dict get $d gx1]
    rect poly [lindex $dgx0 0] [expr {$y_gate_d - $pad/2.0}] [lindex $dgx1 1] $gtop
    rect poly [lindex $dgx0 2] [expr {$y_gate_d - $pad/2.0}] [lindex $dgx1 3] $gtop
    poly_contact $d_r1 $y_gate_d
    poly_contact $d_r3 $y_gate_d

    # ---- hold pair [QN | gate Q | nlat | gate QN | Q] ----
    set h [nmos_row $x_latch $y_pair $fw_latch $lmin 2 [expr {$y_pair - $::wsd::rule::gat_endcap}] [expr {$y_gate + $pad/2.0}]]
    lassign [dict get $h centres] h_r0 h_r1 h_r2
    set hgx0 [dict get $h gx0]; set hgx1 [dict get $h gx1]
    set h_gq  [expr {([lindex $hgx0 0] + [lindex $hgx1 0]) / 2.0 - 0.06}]
    set h_gqn [expr {([lindex $hgx0 1] + [lindex $hgx1 1]) / 2.0 + 0.06}]
    poly_contact $h_gq  $y_gate
    poly_contact $h_gqn $y_gate

    # ---- Metal1 columns into the bus gap ----
    set cmw [dict get $c mw]
    set c_top [dict get $c my1]
    set d_bot [dict get $d my0]
    foreach x [list $c_r0 $c_r4] {
        rect m1 [expr {$x - $cmw/2.0}] $c_top [expr {$x + $cmw/2.0}] [expr {$bus_ntrk + $pad/2.0}]
    }
    rect m1 [expr {$c_r2 - $cmw/2.0}] $c_top [expr {$c_r2 + $cmw/2.0}] [expr {$bus_nlat + $pad/2.0}]
    foreach x [list $d_r0 $d_r2 $d_r4] {
        rect m1 [expr {$x - $cmw/2.0}] [expr {$bus_ntrk - $pad/2.0}] [expr {$x + $cmw/2.0}] $d_bot
    }
    rect m1 [expr {$h_r1 - $cmw/2.0}] [expr {$bus_nlat - $pad/2.0}] [expr {$h_r1 + $cmw/2.0}] $d_bot

    # ---- Metal2: ntail track, ntrk and nlat buses, Q and QN tracks ----
    set y_ntail [expr {$y_clk + $fw_clk / 2.0}]
    rect m2 [expr {$t_d - $pad/2.0}] [expr {$y_ntail - $trk/2.0}] [expr {$c_r3 + $pad/2.0}] [expr {$y_ntail + $trk/2.0}]
    foreach x [list $t_d $c_r1 $c_r3] { via v1 $x $y_ntail $pad }
    rect m2 [expr {$c_r0 - $pad/2.0}] [expr {$bus_ntrk - $trk/2.0}] [expr {$d_r4 + $pad/2.0}] [expr {$bus_ntrk + $trk/2.0}]
    foreach x [list $c_r0 $c_r4 $d_r0 $d_r2 $d_r4] { via v1 $x $bus_ntrk $pad }
    rect m2 [expr {$c_r2 - $pad/2.0}] [expr {$bus_nlat - $trk/2.0}] [expr {$h_r1 + $pad/2.0}] [expr {$bus_nlat + $trk/2.0}]
    foreach x [list $c_r2 $h_r1] { via v1 $x $bus_nlat $pad }

    set y_qn [expr {$y_pair + 0.35 + $trk/2.0}]
    set y_q  [expr {$y_qn + $trk + 0.40}]
    rect m2 [expr {$d_r1 - $pad/2.0}] [expr {$y_qn - $trk/2.0}] [expr {$h_gqn + $pad/2.0}] [expr {$y_qn + $trk/2.0}]
    foreach x [list $d_r1 $h_r0] { via v1 $x $y_qn $pad }
    rect m2 [expr {$d_r3 - $pad/2.0}] [expr {$y_q - $trk/2.0}] [expr {$h_r2 + $pad/2.0}] [expr {$y_q + $trk/2.0}]
    foreach x [list $d_r3 $h_r2] { via v1 $x $y_q $pad }

    # ---- loads: R1 (VDD-QN) and R2 (VDD-Q) ----
    set x_r2 $h_gq
    set x_r1 [expr {$x_r2 - 1.60}]
    lassign [rppd $x_r1 $y_res0 $rl_w $rl_l] r1_bot r1_top
    lassign [rppd $x_r2 $y_res0 $rl_w $rl_l] r2_bot r2_top
    # Q: hold-pair gate and R2 head down to the Q track on Metal2
    via v1 $h_gq $y_gate $pad
    via v1 $x_r2 $r2_bot $pad
    rect m2 [expr {$x_r2 - 0.115}] [expr {$y_q - $trk/2.0}] [expr {$x_r2 + 0.115}] [expr {$r2_bot + $pad/2.0}]
    # QN: hold-pair gate and R1 head down to the QN track on Metal3
    foreach {x y} [list $h_gqn $y_gate $x_r1 $r1_bot] {
        via_stack $x $y $pad
        rect m3 [expr {$x - $trk/2.0}] [expr {$y_qn - $pad/2.0}] [expr {$x + $trk/2.0}] [expr {$y + $pad/2.0}]
        via v2 $x $y_qn $pad
    }

    # ---- rails, taps, VBIAS track ----
    set width [expr {[dict get $h x1] + 0.45}]
    rect m1 0 0 $width $rail_h
    rect m1 0 $y_vdd0 $width $height
    foreach x [list $x_r1 $x_r2] {
        rect m1 [expr {$x - ($rl_w - 0.04)/2.0}] $r1_top [expr {$x + ($rl_w - 0.04)/2.0}] $y_vdd0
    }
    rect psd 0.30 0.08 [expr {$width - 0.30}] 0.42
    rect psc 0.40 0.17 [expr {$width - 0.40}] 0.33
    rect m3 0 $bar_lo $width [expr {$bar_lo + $pad}]

    # ---- pins; each label covers its pin shape ----
    set hp [expr {$pad / 2.0}]
    set ht [expr {$trk / 2.0}]
    foreach {name layer x0 y0 x1 y1} [list \
            D     m1 [expr {$d_r1 - $hp}] [expr {$y_gate_d - $hp}] [expr {$d_r1 + $hp}] [expr {$y_gate_d + $hp}] \
            DN    m1 [expr {$d_r3 - $hp}] [expr {$y_gate_d - $hp}] [expr {$d_r3 + $hp}] [expr {$y_gate_d + $hp}] \
            CK    m1 [expr {$c_r1 - $hp}] [expr {$yb - $hp}] [expr {$c_r1 + $hp}] [expr {$yb + $hp}] \
            CKN   m1 [expr {$c_r2 - $hp}] $bar_hi [expr {$c_r2 + $hp}] [expr {$bar_hi + $pad}] \
            Q     m2 [expr {$d_r3 - $hp}] [expr {$y_q - $ht}] [expr {$h_r2 + $hp}] [expr {$y_q + $ht}] \
            QN    m2 [expr {$d_r1 - $hp}] [expr {$y_qn - $ht}] [expr {$h_gqn + $hp}] [expr {$y_qn + $ht}] \
            VBIAS m3 0 $bar_lo $width [expr {$bar_lo + $pad}] \
            VDD   m1 0 $y_vdd0 $width $height \
            VSS   m1 0 0 $width $rail_h] {
        pin $name $layer $x0 $y0 $x1 $y1
    }
    return [dict create width $width height $height]
}
