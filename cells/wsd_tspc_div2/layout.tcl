# wsd_tspc_div2 layout generator (Magic Tcl), whetstone-div specification,
# §3. Thirteen sites. Four diffusion strips, left to right:
#   A  output inverter and the first clock inverter, sharing a rail column:
#      Q | D | rail | CLK | CKB
#   B  second clock inverter: rail | CKB | CK
#   C  stage 1: PMOS rail | D | P1 | CK | X; NMOS rail ---- D | X (the CK
#      gate is PMOS-only, over the NMOS source)
#   D  stages 2 and 3: NMOS Y | X | N1 | CK | rail | CK | N2 | Y | D,
#      PMOS Y | CK | rail ------ Y | D
# The devices are narrower than the bands (NMOS top at 0.94, PMOS bottom at
# 1.86) so that the gap between them holds two rows of gate contacts, lane A
# (near the NMOS) and lane B (near the PMOS), each also a Metal1 lane. Every
# drain net crosses the gap on one Metal1 column ("crossing"): its NMOS
# contact sits high and its PMOS contact low, while source contacts sit at
# the rail ends (NMOS low, PMOS high), so a Metal1 corridor runs through
# the PMOS band between the PMOS drain and source contacts.
# That corridor carries D (stage 3 to stages 1 and the output inverter);
# CK reaches stages 2 and 3 over one Metal2 strap (the corridor is taken
# and a crossing stands between). Pins: Q and CLK on track 3.

namespace eval wsd_tspc_div2 {}

# The rows of this cell, from the row template and the rule values.
proc wsd_tspc_div2::rows {} {
    variable y
    set c $::wsd::rule::cont
    set e $::wsd::rule::act_enc_cont_digital ;# Cnt.c inside DigiBnd (§8.1)
    set m $::wsd::rule::m1_endcap
    set s $::wsd::rule::m1_space
    # PMOS: a drain contact at the bottom, the corridor, a source contact
    # at the top, each M1.b apart; the finger is as tall as that needs.
    set pb 1.86
    set y(pdrain0) [expr {$pb + $e}]
    set y(pdrain1) [expr {$y(pdrain0) + $c}]
    set y(c1_0)    [expr {$y(pdrain1) + $m + $s}]
    set y(c1_1)    [expr {$y(c1_0) + $::wsd::rule::m1_width}]
    set y(psrc0)   [expr {$y(c1_1) + $s + $m}]
    set y(psrc1)   [expr {$y(psrc0) + $c}]
    set y(p0) $pb
    set y(p1) [expr {$y(psrc1) + $e}]
    # NMOS: top 0.94, so lane A's contact keeps Cnt.e to it and lane B's
    # pad keeps Gat.b to lane A's.
    set y(n1) 0.94
    set y(ndrain1) [expr {$y(n1) - $e}]
    set y(ndrain0) [expr {$y(ndrain1) - $c}]
    # lanes: contact centres Cnt.e + Cnt.a/2 off the NMOS top / PMOS bottom
    set y(a) [expr {$y(n1) + $::wsd::rule::pcont_act + $c/2.0}]
    set y(b) [expr {$y(p0) - $::wsd::rule::pcont_act - $c/2.0}]
    set pad [::wsd::row::value gate_pad]
    if {($y(b) - $y(a)) - $pad < $::wsd::rule::gat_space - 1e-9} { error "lanes A and B: pads closer than Gat.b" }
    if {$y(p1) > [::wsd::row::value pmos_top] + 1e-9 || $y(p0) < [::wsd::row::value pmos_bottom] - 1e-9} { error "PMOS outside its band" }
}

# NMOS strip x0..x1 of width W (top at the row's NMOS top).
proc wsd_tspc_div2::nstrip {x0 x1 w} {
    variable y
    rect ndiff $x0 [expr {$y(n1) - $w}] $x1 $y(n1)
    return [expr {$y(n1) - $w}]
}
proc wsd_tspc_div2::pstrip {x0 x1} {
    variable y
    rect pdiff $x0 $y(p0) $x1 $y(p1)
}

# A gate column at centre x from y0 to y1 (the caller adds the endcaps).
proc wsd_tspc_div2::col {x y0 y1} {
    rect poly [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
}
# Full column: Gat.c past the NMOS bottom NB and the PMOS top.
proc wsd_tspc_div2::fullcol {x nb} {
    variable y
    set ec $::wsd::rule::gat_endcap
    col $x [expr {$nb - $ec}] [expr {$y(p1) + $ec}]
}

# Source contact (to a rail) at x: NMOS at the strip bottom NB, PMOS at the
# top, each strapped to its rail on Metal1.
proc wsd_tspc_div2::nsource {x nb} {
    set e $::wsd::rule::act_enc_cont_digital
    set m [contacts ndc $x [expr {$nb + $e}] [expr {$nb + $e + $::wsd::rule::cont}]]
    to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3]
}
proc wsd_tspc_div2::psource {x} {
    variable y
    set m [contacts pdc $x $y(psrc0) $y(psrc1)]
    to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1]
}

# Drain cuts at x (NMOS high, PMOS low) without Metal1.
proc wsd_tspc_div2::ncut {x} {
    variable y
    rect ndc [expr {$x - 0.08}] $y(ndrain0) [expr {$x + 0.08}] $y(ndrain1)
}
proc wsd_tspc_div2::pcut {x} {
    variable y
    rect pdc [expr {$x - 0.08}] $y(pdrain0) [expr {$x + 0.08}] $y(pdrain1)
}
# A vertical Metal1 column (0.16 wide) at x from y0 to y1.
proc wsd_tspc_div2::vwire {x y0 y1} {
    rect m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}
# A horizontal Metal1 wire on lane L (a or b) from x0 to x1.
proc wsd_tspc_div2::lane {l x0 x1} {
    variable y
    rect m1 $x0 [expr {$y($l) - 0.08}] $x1 [expr {$y($l) + 0.08}]
}
# A straight crossing at x: both drain cuts and the Metal1 between them
# (endcaps M1.c1 past both), up to TOP when given.
proc wsd_tspc_div2::crossing {x {top ""}} {
    variable y
    ncut $x
    pcut $x
    set m $::wsd::rule::m1_endcap
    if {$top eq ""} { set top [expr {$y(pdrain1) + $m}] }
    vwire $x [expr {$y(ndrain0) - $m}] $top
}
# A gate contact on lane L centred at cx, its pad joined by GatPoly to the
# gate column at gx. Returns the contact's Metal1.
proc wsd_tspc_div2::pad {l cx gx} {
    variable y
    set h [expr {[::wsd::row::value gate_pad] / 2.0}]
    set m [gate_contact $cx $y($l)]
    rect poly [expr {min($cx, $gx - 0.065)}] [expr {$y($l) - $h}] [expr {max($cx, $gx + 0.065)}] [expr {$y($l) + $h}]
    return $m
}
# Via1 at (cx, cy): the tech LEF's landing on Metal1 and the cut (the
# caller draws the Metal2).
proc wsd_tspc_div2::via1 {cx cy} {
    landing $cx $cy
    set v [expr {$::wsd::rule::via + 2*$::wsd::rule::mx_enc_via}]
    crect v1 $cx $cy $v $v
}

proc wsd_tspc_div2::draw {p} {
    namespace import -force ::wsd::paint::* ::wsd::rowdraw::*
    variable y
    rows
    set w [frame 13]
    set c $::wsd::rule::cont
    set e $::wsd::rule::act_enc_cont
    set m $::wsd::rule::m1_endcap
    set g 0.13
    set cg [expr {$c/2.0 + $::wsd::rule::cont_gat + $g/2.0}] ;# contact to gate centre, 0.255
    set gg [expr {$g + $::wsd::rule::gat_space}]            ;# gate to gate, no contact, 0.31
    set end [expr {$c/2.0 + $e}]                            ;# contact centre to strip end
    set brk $::wsd::rule::act_space                         ;# Act.b between strips
    set wn 0.6
    set pad [::wsd::row::value gate_pad]
    set ms $::wsd::rule::m1_space

    # ---- strip A: Q | D | rail | CLK | CKB
    set x0 [v edge_activ]
    set xq [expr {$x0 + $end}]
    set gq [expr {$xq + $cg}]
    # the rail region is 0.04 longer than a contacted pitch: CLK's pad
    # keeps Gat.b to the D gate and M1.b to the CKB crossing
    set gclk [expr {$gq + 2*$cg + 0.04}]
    set xr [expr {($gq + $gclk) / 2.0}]
    set xckb [expr {$gclk + $cg}]
    set x1 [expr {$xckb + $end}]
    set nb [nstrip $x0 $x1 $wn]
    pstrip $x0 $x1
    fullcol $gq $nb
    fullcol $gclk $nb
    nsource $xr $nb
    psource $xr
    crossing $xq
    crossing $xckb
    # Q pin on the Q crossing, track 3
    signal_pin Q 0 3
    # D: lane B pad right of the D gate, fed from the corridor
    set xpq [expr {$xq + $c/2.0 + $ms + 0.13}]
    pad b $xpq $gq
    vwire $xpq $y(b) $y(c1_1)
    set c1x0 [expr {$xpq - 0.08}]
    # CLK: lane A pad left of its gate, under the CLK pin (site 1, track 3)
    set xpclk [expr {$gq + 0.065 + $ms + $pad/2.0}]
    set mclk [pad a $xpclk $gclk]
    set lclk [signal_pin CLK 1 3]
    join_m1 $mclk $lclk

    # ---- strip B: rail | CKB | CK (NMOS 0.45)
    set x0 [expr {$x1 + $brk}]
    set xr1 [expr {$x0 + $end}]
    set g2 [expr {$xr1 + $cg}]
    set xck [expr {$g2 + $cg}]
    set x1 [expr {$xck + $end}]
    set nb2 [nstrip $x0 $x1 0.45]
    pstrip $x0 $x1
    fullcol $g2 $nb2
    nsource $xr1 $nb2
    psource $xr1
    crossing $xck
    # CKB: lane A from its crossing to a pad left of the CKB gate
    set mckb [pad a [expr {$g2 - 0.15}] $g2]
    lane a [expr {$xckb - 0.08}] [lindex $mckb 2]

    # ---- strip C: stage 1
    set x0 [expr {$x1 + $brk}]
    set xra [expr {$x0 + $end}]
    set g4 [expr {$xra + $cg}]          ;# D (MP1, MN1)
    set g5 [expr {$g4 + $gg}]           ;# CK (MP2, PMOS only)
    set xxn [expr {$g4 + $cg}]          ;# X, NMOS drain
    set xxp [expr {$g5 + $cg}]          ;# X, PMOS drain
    nstrip $x0 [expr {$xxn + $end}] $wn
    pstrip $x0 [expr {$xxp + $end}]
    fullcol $g4 $nb
    nsource $xra $nb
    psource $xra
    # D: lane B pad left of its gate, fed from the corridor
    set xpd [expr {$g4 - 0.16}]
    pad b $xpd $g4
    vwire $xpd $y(b) $y(c1_1)
    # CK: lane A from the CK crossing to a pad right of the PMOS-only gate
    set xp5 [expr {$g5 + 0.10}]
    set m5 [pad a $xp5 $g5]
    col $g5 [expr {$y(a) - $pad/2.0}] [expr {$y(p1) + $::wsd::rule::gat_endcap}]
    lane a [expr {$xck - 0.08}] [lindex $m5 2]
    # X crosses M1.b right of CK's pad; both drains jog to it
    set xx [expr {[lindex $m5 2] + $ms + 0.08 + 0.02}]
    ncut $xxn
    pcut $xxp
    rect m1 [expr {$xxn - 0.08 - $m}] $y(ndrain0) [expr {$xx + 0.08}] $y(ndrain1)
    rect m1 [expr {$xxp - 0.08 - $m}] $y(pdrain0) [expr {$xx + 0.08}] $y(pdrain1)
    vwire $xx $y(ndrain0) $y(pdrain1)
    set xcend [expr {$xxp + $end}]

    # ---- strip D: stages 2 and 3
    # Y's NMOS contact keeps M1.b to X's jog (its Metal1 has an endcap on
    # the left); the X gate's pad sits left of Y's crossing.
    set xyn [expr {$xx + 0.08 + $ms + $m + $c/2.0}]
    set g6 [expr {$xyn + $cg}]          ;# X (MN2, NMOS only)
    set g7 [expr {$g6 + $gg}]           ;# CK (MP3, MN3)
    set xyp [expr {$g7 - $cg}]          ;# Y, PMOS drain (and Y's crossing)
    set xr3 [expr {$g7 + $cg}]
    set g9 [expr {$xr3 + $cg}]          ;# CK (MN4, NMOS only)
    set g8 [expr {$g9 + $gg}]           ;# Y (MP4, MN5)
    set xd [expr {$g8 + $cg}]           ;# D
    set x1 [expr {$xd + $end}]
    if {[expr {$xyp - $end}] < $xcend + $brk - 1e-9} { error "strip D's PMOS too close to strip C's" }
    nstrip [expr {$xyn - $end}] $x1 $wn
    pstrip [expr {$xyp - $end}] $x1
    fullcol $g7 $nb
    fullcol $g8 $nb
    # NMOS-only gates: X up to lane A's pad, CK (g9) up to lane A's bridge
    col $g6 [expr {$nb - $::wsd::rule::gat_endcap}] [expr {$y(a) + $pad/2.0}]
    col $g9 [expr {$nb - $::wsd::rule::gat_endcap}] [expr {$y(a) + $pad/2.0}]
    nsource $xr3 $nb
    psource $xr3
    # X: lane A from X's crossing to a pad left of the X gate
    set xp6 [expr {$xx + 0.08}]
    set m6 [pad a $xp6 $g6]
    lane a [expr {$xx - 0.08}] [lindex $m6 2]
    # Y: NMOS contact jogs right to the crossing at the PMOS contact
    ncut $xyn
    pcut $xyp
    rect m1 [expr {$xyn - 0.08 - $m}] $y(ndrain0) [expr {$xyp + 0.08}] $y(ndrain1)
    vwire $xyp $y(ndrain0) [expr {$y(pdrain1) + $m}]
    # Y gate: lane B pad left of it (the NMOS-only CK gate stops at lane A)
    set m8 [pad b [expr {$g8 - 0.20}] $g8]
    lane b [expr {$xyp - 0.08}] [lindex $m8 2]
    # CK: both CK gates bridged on lane A; the contact over the rail column
    set h [expr {$pad / 2.0}]
    rect poly [expr {$g7 - 0.065}] [expr {$y(a) - $h}] [expr {$g9 + 0.065}] [expr {$y(a) + $h}]
    gate_contact $xr3 $y(a)
    # D: crossing up to the corridor
    crossing $xd $y(c1_1)
    rect m1 $c1x0 $y(c1_0) [expr {$xd + 0.08}] $y(c1_1)
    # CK over Metal2 from stage 1's CK lane to the bridge contact
    # (the landing stands out of the lane: M1.b clear of the CK crossing)
    set xva [expr {$xck + 0.08 + $ms + [v via1_landing_w]/2.0}]
    via1 $xva $y(a)
    via1 $xr3 $y(a)
    # the bridge contact's Metal1 island holds M1.d's area
    set hw [expr {$::wsd::rule::m1_area / (2 * [v via1_landing_h]) + 0.005}]
    rect m1 [expr {$xr3 - $hw}] [expr {$y(a) - [v via1_landing_h]/2.0}] [expr {$xr3 + $hw}] [expr {$y(a) + [v via1_landing_h]/2.0}]
    set vh [expr {$::wsd::rule::via/2.0 + $::wsd::rule::mx_enc_via}]
    rect m2 [expr {$xva - $vh - $::wsd::rule::via_endcap}] [expr {$y(a) - 0.10}] \
        [expr {$xr3 + $vh + $::wsd::rule::via_endcap}] [expr {$y(a) + 0.10}]
    if {$x1 + [v edge_activ] > $w + 1e-9} { error "strip D ends at $x1, past the cell ($w)" }
    return [list width $w height [v height]]
}
