# wsd_scl_latch layout generator (Magic Tcl), whetstone-div specification, §4.
#
# Source-coupled-logic D-latch: rppd loads, tracking pair, cross-coupled hold
# pair, clock pair and tail, all sg13_lv_nmos, drawn by paint (no kit cell).
# The cell is mirror-symmetric about its vertical centre line, QN's side on
# the left and Q's on the right, so that Q and QN see the same wiring:
#   VSS rail (Metal1) over a substrate tap strip; VBIAS on its own Metal3
#   track over the tail's gate bar;
#   tail row, 4 fingers [VSS|ntail|VSS|ntail|VSS], drains up on Metal2 to
#   the ntail bus;
#   CK and CKN gate bars; clock row, common centroid, 8 fingers
#   CK CK CKN CKN CKN CKN CK CK on shared ntail sources;
#   ntrk bus (Metal2), nlat bus (Metal1);
#   hold row [nlat|Q|QN|Q|nlat|QN|Q|QN|nlat] (gates|drains), its two gate
#   bars joined to the far output by one Metal1 strap each;
#   tracking row [ntrk|D|QN|D|ntrk|DN|Q|DN|ntrk], sources down on Metal3;
#   D/DN gate contacts; the QN and Q loads over their Metal2 columns; VDD.
# Q and QN each own one Metal2 column (hold drain, tracking drain, load),
# mirror images of each other; only the two hold straps differ (heights).
# Height and width are whole multiples of the row template's height and
# SITE width (config/limits.tcl), so the cell can sit in the dense rows.
#
# The parameters, their defaults and ranges and the port order are the
# description's (cells/wsd_scl_latch/cell.tcl). Used through
# ::wsd::paint::draw_cell (flow/magic/paint.tcl). Finger counts (tracking
# and hold pairs 2 each, clock pair 4 each, tail 4) are the floorplan's.

namespace eval wsd_scl_latch {}

proc wsd_scl_latch::draw {p} {
    namespace import -force ::wsd::paint::*
    dict with p {}
    source [file join $::wsd::root config limits.tcl]
    set row_h [dict get $::wsd::limits row_height_um]
    set site  [dict get $::wsd::limits row_site_width_um]
    set lmin $::wsd::rule::gat_width
    set end  [expr {$::wsd::rule::act_enc_cont + $::wsd::rule::cont + $::wsd::rule::cont_gat}]
    set inner [expr {2*$::wsd::rule::cont_gat + $::wsd::rule::cont}]
    set ecap $::wsd::rule::gat_endcap
    set pad 0.30           ;# contact and via pad side, Metal2 track width
    set fw_t [expr {$tail_w / 4.0}]
    set fw_c [expr {$clk_w / 4.0}]
    set fw_h [expr {$latch_w / 2.0}]
    set fw_d [expr {$pair_w / 2.0}]
    # row widths: 2 outer regions, the gates, the inner regions
    set w_tail [expr {2*$end + 4*$tail_l + 3*$inner}]
    set w_clk  [expr {2*$end + 8*$lmin + 7*$inner}]
    set w_pair [expr {2*$end + 4*$lmin + 3*$inner}]
    set margin 0.30        ;# Activ to the cell edge: half of Act.b and more
    set width [expr {ceil((max($w_tail, $w_clk) + 2*$margin) / $site - 1e-9) * $site}]
    set xc [expr {$width / 2.0}]

    # ---- vertical plan (um), bottom to top ----
    set rail_h 0.50
    set y_tb   0.85                                   ;# tail gate bar, VBIAS track
    set y_t    [expr {$y_tb + $pad + 0.20}]           ;# tail row
    set y_nt   [expr {$y_t + $fw_t + $ecap + 0.20}]   ;# ntail bus (centre)
    set y_ck   [expr {$y_nt + 0.50}]                  ;# CK bar (bottom)
    set y_ckn  [expr {$y_ck + $pad + 0.30}]           ;# CKN bar (bottom)
    set y_c    [expr {$y_ckn + $pad + 0.20}]          ;# clock row
    set y_ntrk [expr {$y_c + $fw_c + 0.35}]           ;# ntrk bus (centre)
    set y_nlat [expr {$y_ntrk + 0.55}]                ;# nlat bus (centre)
    set y_h    [expr {$y_nlat + 0.35}]                ;# hold row
    set y_hq   [expr {$y_h + $fw_h + 0.35}]           ;# hold gate bar to Q (centre)
    set y_hqn  [expr {$y_hq + 0.50}]                  ;# hold gate bar to QN (centre)
    set y_d    [expr {$y_hqn + 0.55}]                 ;# tracking row
    set y_dg   [expr {$y_d + $fw_d + 0.35}]           ;# D/DN contacts (centre)
    # load body bottom: its head's Via1 leaves the output columns a Via3
    # landing a data track (wsd_scl_div2) above the D/DN contacts
    set y_r0   [expr {$y_dg + 1.30}]
    set y_r1   [expr {$y_r0 + $rl_l}]
    set height [expr {ceil(($y_r1 + 0.43 + 0.45 + $rail_h) / $row_h - 1e-9) * $row_h}]
    set y_vdd0 [expr {$height - $rail_h}]

    # ---- tail [VSS | VBIAS | ntail | VBIAS | VSS | VBIAS | ntail | VBIAS | VSS] ----
    set t [nmos_row [expr {$xc - $w_tail/2.0}] $y_t $fw_t $tail_l 4 $y_tb [expr {$y_t + $fw_t + $ecap}]]
    set tc [dict get $t centres]
    rect poly [lindex [dict get $t gx0] 0] $y_tb [lindex [dict get $t gx1] 3] [expr {$y_tb + $pad}]
    set yb [expr {$y_tb + $pad/2.0}]
    foreach x [list [lindex $tc 1] [lindex $tc 3]] {
        poly_contact $x $yb
        via_stack $x $yb $pad
        # drain up to the ntail bus on Metal2
        set yv [expr {$y_t + $fw_t - $pad}]
        via v1 $x $yv $pad
        rect m2 [expr {$x - $pad/2.0}] [expr {$yv - $pad/2.0}] [expr {$x + $pad/2.0}] [expr {$y_nt + $pad/2.0}]
    }
    set mw [dict get $t mw]
    foreach x [list [lindex $tc 0] [lindex $tc 2] [lindex $tc 4]] {
        rect m1 [expr {$x - $mw/2.0}] 0 [expr {$x + $mw/2.0}] [dict get $t my1]
    }

    # ---- clock row: CK CK CKN CKN CKN CKN CK CK over shared ntail sources ----
    set c [nmos_row [expr {$xc - $w_clk/2.0}] $y_c $fw_c $lmin 8 $y_ck [expr {$y_c + $fw_c + $ecap}]]
    set cc [dict get $c centres]
    set cgx0 [dict get $c gx0]; set cgx1 [dict get $c gx1]
    # CKN fingers (2..5) stop at their own bar, above the CK bar
    box [snap [lindex $cgx0 2]]um [snap $y_ck]um [snap [lindex $cgx1 5]]um [snap [expr {$y_ckn - 0.001}]]um
    erase poly
    rect poly [lindex $cgx0 0] $y_ck [lindex $cgx1 7] [expr {$y_ck + $pad}]
    rect poly [lindex $cgx0 2] $y_ckn [lindex $cgx1 5] [expr {$y_ckn + $pad}]
    set y_ckp  [expr {$y_ck + $pad/2.0}]
    set y_cknp [expr {$y_ckn + $pad/2.0}]
    foreach i {1 7} { poly_contact [lindex $cc $i] $y_ckp }
    foreach i {3 5} { poly_contact [lindex $cc $i] $y_cknp }
    set cmw [dict get $c mw]
    # sources down to the ntail bus
    foreach i {0 2 4 6 8} {
        set x [lindex $cc $i]
        rect m1 [expr {$x - $cmw/2.0}] [expr {$y_nt - $pad/2.0}] [expr {$x + $cmw/2.0}] [dict get $c my0]
        via v1 $x $y_nt $pad
    }
    rect m2 [expr {min([lindex $cc 0], [lindex $tc 1]) - $pad/2.0}] [expr {$y_nt - $pad/2.0}] \
        [expr {max([lindex $cc 8], [lindex $tc 3]) + $pad/2.0}] [expr {$y_nt + $pad/2.0}]
    # CK drains (ntrk) up to the ntrk bus, CKN drains (nlat) up to the nlat bus
    foreach i {1 7} {
        set x [lindex $cc $i]
        rect m1 [expr {$x - $cmw/2.0}] [dict get $c my1] [expr {$x + $cmw/2.0}] [expr {$y_ntrk + $pad/2.0}]
        via v1 $x $y_ntrk $pad
    }
    foreach i {3 5} {
        set x [lindex $cc $i]
        rect m1 [expr {$x - $cmw/2.0}] [dict get $c my1] [expr {$x + $cmw/2.0}] [expr {$y_nlat + $pad/2.0}]
    }
    rect m2 [expr {[lindex $cc 1] - $pad/2.0}] [expr {$y_ntrk - $pad/2.0}] [expr {[lindex $cc 7] + $pad/2.0}] [expr {$y_ntrk + $pad/2.0}]

    # ---- hold row [nlat | Q | QN | Q | nlat | QN | Q | QN | nlat] ----
    set h [nmos_row [expr {$xc - $w_pair/2.0}] $y_h $fw_h $lmin 4 [expr {$y_h - $ecap}] [expr {$y_h + $fw_h + $ecap}]]
    set hc [dict get $h centres]
    set hgx0 [dict get $h gx0]; set hgx1 [dict get $h gx1]
    lassign $hc h0 h1 h2 h3 h4
    set x_qn $h1           ;# QN's Metal2 column
    set x_q  $h3           ;# Q's Metal2 column
    # sources down to the nlat bus (Metal1), which the CKN drains reach
    foreach x [list $h0 $h2 $h4] {
        rect m1 [expr {$x - $cmw/2.0}] [expr {$y_nlat - $pad/2.0}] [expr {$x + $cmw/2.0}] [dict get $h my0]
    }
    rect m1 [expr {min($h0, [lindex $cc 3]) - $cmw/2.0}] [expr {$y_nlat - $pad/2.0}] \
        [expr {max($h4, [lindex $cc 5]) + $cmw/2.0}] [expr {$y_nlat + $pad/2.0}]
    # gate bars: fingers 0,1 (MML1, gate Q) to the lower bar, 2,3 (MML2,
    # gate QN) to the upper one; each bar's contact sits over its own drain
    rect poly [lindex $hgx0 0] [expr {$y_hq - $pad/2.0}] [lindex $hgx1 1] [expr {$y_hq + $pad/2.0}]
    rect poly [lindex $hgx0 0] [expr {$y_h + $fw_h}] [lindex $hgx1 0] [expr {$y_hq + $pad/2.0}]
    rect poly [lindex $hgx0 1] [expr {$y_h + $fw_h}] [lindex $hgx1 1] [expr {$y_hq + $pad/2.0}]
    rect poly [lindex $hgx0 2] [expr {$y_h + $fw_h}] [lindex $hgx1 2] [expr {$y_hqn + $pad/2.0}]
    rect poly [lindex $hgx0 3] [expr {$y_h + $fw_h}] [lindex $hgx1 3] [expr {$y_hqn + $pad/2.0}]
    rect poly [lindex $hgx0 2] [expr {$y_hqn - $pad/2.0}] [lindex $hgx1 3] [expr {$y_hqn + $pad/2.0}]
    poly_contact $x_qn $y_hq
    poly_contact $x_q  $y_hqn
    # straps: the Q bar's contact to Q's column, the QN bar's to QN's
    rect m1 [expr {$x_qn - $pad/2.0}] [expr {$y_hq - $pad/2.0}] [expr {$x_q + $pad/2.0}] [expr {$y_hq + $pad/2.0}]
    via v1 $x_q $y_hq $pad
    rect m1 [expr {$x_qn - $pad/2.0}] [expr {$y_hqn - $pad/2.0}] [expr {$x_q + $pad/2.0}] [expr {$y_hqn + $pad/2.0}]
    via v1 $x_qn $y_hqn $pad
    set yv_h [expr {$y_h + $fw_h / 2.0}]
    foreach x [list $x_qn $x_q] { via v1 $x $yv_h $pad }

    # ---- tracking row [ntrk | D | QN | D | ntrk | DN | Q | DN | ntrk] ----
    set d [nmos_row [expr {$xc - $w_pair/2.0}] $y_d $fw_d $lmin 4 [expr {$y_d - $ecap}] [expr {$y_dg + $pad/2.0}]]
    set dc [dict get $d centres]
    set dgx0 [dict get $d gx0]; set dgx1 [dict get $d gx1]
    lassign $dc d0 d1 d2 d3 d4
    # D bar over fingers 0,1 with its contact left of them, DN's mirrored;
    # the contacts sit far enough out that a minimum-area Metal2 island on
    # them (a Via1 of wsd_scl_div2) clears the output columns by Mn.b
    set x_d  [expr {$d0 - $pad/2.0}]
    set x_dn [expr {$d4 + $pad/2.0}]
    rect poly [expr {$x_d - $pad/2.0}] [expr {$y_dg - $pad/2.0}] [lindex $dgx1 1] [expr {$y_dg + $pad/2.0}]
    rect poly [lindex $dgx0 2] [expr {$y_dg - $pad/2.0}] [expr {$x_dn + $pad/2.0}] [expr {$y_dg + $pad/2.0}]
    poly_contact $x_d $y_dg
    poly_contact $x_dn $y_dg
    # sources down to the ntrk bus on Metal3 (a Metal2 column would run
    # beside the Q/QN columns at Mn.b over two rows: 3.7 fF each in a
    # trial extraction), drains onto the Q/QN columns
    set yv_s [expr {$y_d + $pad}]
    set yv_d [expr {$y_d + $fw_d - $pad}]
    foreach x [list $d0 $d2 $d4] {
        # a Via1/Via2 stack whose Metal2 island is a pad wide (Mn.d by
        # its height), to clear the output columns by Mn.b
        via v1 $x $yv_s $pad
        via v2 $x $yv_s $pad
        crect m2 $x $yv_s $pad [expr {ceil($::wsd::rule::mx_area / $pad / $::wsd::rule::grid - 1e-9) * $::wsd::rule::grid}]
        rect m3 [expr {$x - $pad/2.0}] [expr {$y_ntrk - $pad/2.0}] [expr {$x + $pad/2.0}] [expr {$yv_s + $pad/2.0}]
        via v2 $x $y_ntrk $pad
    }
    foreach x [list $x_qn $x_q] { via v1 $x $yv_d $pad }

    # ---- loads: QN's on the left, Q's on the right, over their columns or
    # just outside them, their EXTBlocks (Rppd.d) apart by EXTB.b ----
    set r_off [expr {max($x_q - $xc, ($rl_w + 2*$::wsd::rule::extb_enc_rppd + $::wsd::rule::extb_space) / 2.0)}]
    set r_off [expr {ceil($r_off / $::wsd::rule::grid - 1e-9) * $::wsd::rule::grid}]
    foreach x [list $x_qn $x_q] xr [list [expr {$xc - $r_off}] [expr {$xc + $r_off}]] {
        lassign [rppd $xr $y_r0 $rl_w $rl_l] rb rt
        via v1 $xr $rb $pad
        # the output's Metal2 column, hold drain to load head
        rect m2 [expr {$x - $pad/2.0}] [expr {$yv_h - $pad/2.0}] [expr {$x + $pad/2.0}] [expr {$rb + $pad/2.0}]
        rect m2 [expr {min($x, $xr) - $pad/2.0}] [expr {$rb - $pad/2.0}] [expr {max($x, $xr) + $pad/2.0}] [expr {$rb + $pad/2.0}]
        rect m1 [expr {$xr - ($rl_w - 0.04)/2.0}] $rt [expr {$xr + ($rl_w - 0.04)/2.0}] $y_vdd0
    }

    # ---- substrate taps beside the hold and tracking rows (LU.b: no N+
    # Activ farther than 20 um from a tie), tied to the VSS rail by a
    # Metal2 column on each cell edge ----
    set x_tap [expr {$xc - $w_pair/2.0 - 0.95}]
    if {$x_tap < 0.30} { error "wsd_scl_latch: no room for the substrate taps beside the pair rows" }
    set tap_y0 $y_h
    set tap_y1 [expr {$y_d + $fw_d}]
    set edge_w $::wsd::rule::mx_width
    foreach {xt xe} [list $x_tap 0 [expr {$width - $x_tap - 0.44}] [expr {$width - $edge_w}]] {
        rect psd $xt $tap_y0 [expr {$xt + 0.44}] $tap_y1
        rect psc [expr {$xt + 0.14}] [expr {$tap_y0 + 0.14}] [expr {$xt + 0.30}] [expr {$tap_y1 - 0.14}]
        rect m1 [expr {$xt + 0.09}] [expr {$tap_y0 + 0.09}] [expr {$xt + 0.35}] [expr {$tap_y1 - 0.09}]
        set xm [expr {$xt + 0.22}]
        set ym [expr {($tap_y0 + $tap_y1) / 2.0}]
        via v1 $xm $ym $pad
        rect m2 [expr {min($xe, $xm - $pad/2.0)}] [expr {$ym - $pad/2.0}] [expr {max($xe + $edge_w, $xm + $pad/2.0)}] [expr {$ym + $pad/2.0}]
        rect m2 $xe 0 [expr {$xe + $edge_w}] $ym
        # a Via1 cut V1.b/2 and more from the edge, where the mirrored
        # neighbour of an abutment has its own
        via v1 [expr {$xe == 0 ? 0.25 : $width - 0.25}] [expr {$rail_h / 2.0}] $pad
    }

    # ---- rails, taps, VBIAS track ----
    rect m1 0 0 $width $rail_h
    rect m1 0 $y_vdd0 $width $height
    rect psd 0.30 0.08 [expr {$width - 0.30}] 0.42
    rect psc 0.40 0.17 [expr {$width - 0.40}] 0.33
    rect m3 0 $y_tb $width [expr {$y_tb + $pad}]

    # ---- pins; each label covers its pin shape ----
    set hp [expr {$pad / 2.0}]
    # Q/QN pins: their columns between the hold and the tracking drains
    set yq0 [expr {$yv_h + $hp}]
    set yq1 [expr {$yv_d - $hp}]
    foreach {name layer x0 y0 x1 y1} [list \
            D     m1 [expr {$x_d - $hp}] [expr {$y_dg - $hp}] [expr {$x_d + $hp}] [expr {$y_dg + $hp}] \
            DN    m1 [expr {$x_dn - $hp}] [expr {$y_dg - $hp}] [expr {$x_dn + $hp}] [expr {$y_dg + $hp}] \
            CK    m1 [expr {[lindex $cc 1] - $hp}] $y_ck [expr {[lindex $cc 1] + $hp}] [expr {$y_ck + $pad}] \
            CKN   m1 [expr {[lindex $cc 3] - $hp}] $y_ckn [expr {[lindex $cc 3] + $hp}] [expr {$y_ckn + $pad}] \
            Q     m2 [expr {$x_q - $hp}] $yq0 [expr {$x_q + $hp}] $yq1 \
            QN    m2 [expr {$x_qn - $hp}] $yq0 [expr {$x_qn + $hp}] $yq1 \
            VBIAS m3 0 $y_tb $width [expr {$y_tb + $pad}] \
            VDD   m1 0 $y_vdd0 $width $height \
            VSS   m1 0 0 $width $rail_h] {
        pin $name $layer $x0 $y0 $x1 $y1
    }
    return [dict create width $width height $height]
}
