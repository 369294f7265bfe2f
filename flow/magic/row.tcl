# Row-drawing procs for the dense row cells (whetstone-div specification,
# §3), on top of flow/magic/paint.tcl. Every height, band and edge margin is
# the row template's (config/row_template.tcl); a generator states only its
# own x positions and device widths. Sourced inside Magic after paint.tcl.
#
# A cell's frame: x = 0 .. width (whole sites), y = 0 (VSS rail centre) ..
# height (VDD rail centre). NMOS fingers stand in the band nmos_bottom ..
# nmos_top, PMOS fingers in pmos_bottom .. pmos_top; gate contacts sit on
# the gate track (gate_y). Metal1 pins hold a Via1 landing centred on a
# Metal1 track (y) and a Metal2 track (x, the site centres).

source [file join $::wsd::root config row_template.tcl]

namespace eval ::wsd::rowdraw {
    namespace export *
    namespace import ::wsd::paint::*
}

proc ::wsd::rowdraw::v {name} { return [::wsd::row::value $name] }

# The rectangle (x0,y0)-(x1,y1) in um as Magic's internal units (via the
# box, so the kit's scale is never assumed).
proc ::wsd::rowdraw::internal {x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    set saved [units]
    units internal
    set v [box values]
    units {*}$saved
    return $v
}

# The frame of a row cell SITES sites wide: both rails (VSS at y = 0, VDD at
# y = height, each half inside the cell) with their pins, the NWell over
# the PMOS half, the pSD band over it (PSD "band", edge to edge; "stubs"
# for the tap: only the band's pSD.a-wide stubs at both edges) and the LEF
# properties (CORE, SITE, symmetry, size). Returns the width in um.
proc ::wsd::rowdraw::frame {sites {psd band}} {
    if {$sites != int($sites) || $sites < 1} { error "frame: $sites is not a whole number of sites" }
    set w [expr {$sites * [v site_width]}]
    set h [v height]
    set r [expr {[v rail_width] / 2.0}]
    rect m1 0 [expr {-$r}] $w $r
    rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    pin VSS m1 0 [expr {-$r}] $w $r
    pin VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    rect nwell 0 [v nwell_bottom] $w [v nwell_top]
    # The kit's GDS output makes pSD from mask hints too: one band edge to
    # edge, so abutting cells' bands join without a notch. Magic keeps no
    # MASKHINTS_ property in a saved .mag, so the hints are stored as
    # wsd_maskhints_PSD and flow/magic/write_gds.tcl sets them at writing.
    switch -- $psd {
        band { property wsd_maskhints_PSD [internal 0 [v psd_bottom] $w [v psd_top]] }
        stubs {
            set s [v tap_psd_stub]
            property wsd_maskhints_PSD [concat [internal 0 [v psd_bottom] $s [v psd_top]] \
                [internal [expr {$w - $s}] [v psd_bottom] $w [v psd_top]]]
        }
        default { error "frame: pSD '$psd' is not band or stubs" }
    }
    property FIXED_BBOX "0 0 [snap $w] [snap $h]" ;# in um, the units the generators draw in
    property LEFclass CORE
    property LEFsite $::wsd::row::site_name
    property LEFsymmetry "X Y"
    return $w
}

# An NMOS or PMOS diffusion strip from x0 to x1 with finger width W, its
# top (NMOS) or bottom (PMOS) on the band edge next to the gate track.
# Returns {y0 y1}.
proc ::wsd::rowdraw::diffusion {type x0 x1 w} {
    if {$type eq "n"} {
        if {$w > [v nmos_w_max] + 1e-9} { error "NMOS finger $w um is wider than the band ([v nmos_w_max])" }
        set y1 [v nmos_top]; set y0 [expr {$y1 - $w}]
        rect ndiff $x0 $y0 $x1 $y1
    } else {
        if {$w > [v pmos_w_max] + 1e-9} { error "PMOS finger $w um is wider than the band ([v pmos_w_max])" }
        set y0 [v pmos_bottom]; set y1 [expr {$y0 + $w}]
        rect pdiff $x0 $y0 $x1 $y1
    }
    return [list $y0 $y1]
}

# A vertical gate of length L at x (left edge) from y0 to y1 (the ends
# extend past the diffusion by Gat.c).
proc ::wsd::rowdraw::gate {x y0 y1 {l 0.13}} {
    rect poly $x [expr {$y0 - $::wsd::rule::gat_endcap}] [expr {$x + $l}] [expr {$y1 + $::wsd::rule::gat_endcap}]
}

# A contact column of TYPE (ndc, pdc, psc, nsc) centred on cx from y0 to y1
# (the cut region; enclosure is the caller's), under a Metal1 strip with
# endcaps. Returns the Metal1 {x0 y0 x1 y1}.
proc ::wsd::rowdraw::contacts {type cx y0 y1} {
    set c $::wsd::rule::cont
    rect $type [expr {$cx - $c/2.0}] $y0 [expr {$cx + $c/2.0}] $y1
    set e $::wsd::rule::m1_endcap
    set m [list [expr {$cx - $c/2.0}] [expr {$y0 - $e}] [expr {$cx + $c/2.0}] [expr {$y1 + $e}]]
    rect m1 {*}$m
    return $m
}

# The contact column of a source/drain region of a diffusion strip from y0
# to y1: the cuts keep Cnt.c (inside DigiBnd) from the strip's ends.
proc ::wsd::rowdraw::sd_contacts {type cx y0 y1} {
    set e $::wsd::rule::act_enc_cont
    return [contacts [dict get {n ndc p pdc} $type] $cx [expr {$y0 + $e}] [expr {$y1 - $e}]]
}

# Metal1 from (x0..x1) at y up or down to the VSS (0) or VDD (height) rail.
proc ::wsd::rowdraw::to_rail {rail x0 x1 y} {
    if {$rail eq "VSS"} { rect m1 $x0 0 $x1 $y } else { rect m1 $x0 $y $x1 [v height] }
}

# A gate contact centred on (cx, cy): GatPoly pad, the cut, and Metal1
# with its endcaps along x. Returns the Metal1 {x0 y0 x1 y1}.
proc ::wsd::rowdraw::gate_contact {cx cy} {
    set c $::wsd::rule::cont
    set pad [v gate_pad]
    crect poly $cx $cy $pad $pad
    crect pc $cx $cy $c $c
    set e $::wsd::rule::m1_endcap
    set m [list [expr {$cx - $c/2.0 - $e}] [expr {$cy - $c/2.0}] [expr {$cx + $c/2.0 + $e}] [expr {$cy + $c/2.0}]]
    rect m1 {*}$m
    return $m
}

# The Metal1 of a Via1 landing centred on (cx, cy) (the tech LEF's Via1_XX
# Metal1, endcaps along x). Returns {x0 y0 x1 y1}.
proc ::wsd::rowdraw::landing {cx cy} {
    set w [v via1_landing_w]; set h [v via1_landing_h]
    set m [list [expr {$cx - $w/2.0}] [expr {$cy - $h/2.0}] [expr {$cx + $w/2.0}] [expr {$cy + $h/2.0}]]
    rect m1 {*}$m
    return $m
}

# A signal pin NAME at a Via1 landing on Metal2 track x = site centre of
# site I and Metal1 track K (y = K x track_pitch). The label covers the
# landing; the caller joins the landing to the net's Metal1.
proc ::wsd::rowdraw::signal_pin {name site k} {
    set x [expr {([v site_width]) * ($site + 0.5)}]
    set y [expr {$k * [v track_pitch]}]
    if {$k < 1 || $k >= [v tracks]} { error "pin $name: track $k is a rail or outside the row" }
    set m [landing $x $y]
    pin $name m1 {*}$m
    return $m
}

# The bounding box of two Metal1 rectangles, painted (a join on one layer).
proc ::wsd::rowdraw::join_m1 {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    rect m1 [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]
}

# RECT {x0 y0 x1 y1} of Metal1 grown up or down (DIR) until it holds the
# minimum Metal1 area (M1.d), painted. Returns the grown rectangle.
proc ::wsd::rowdraw::grow_m1 {r dir} {
    lassign $r x0 y0 x1 y1
    set need [expr {$::wsd::rule::m1_area / ($x1 - $x0)}]
    if {$y1 - $y0 < $need} {
        set grow [expr {ceil(($need - ($y1 - $y0)) / $::wsd::rule::grid - 1e-6) * $::wsd::rule::grid}]
        if {$dir eq "up"} { set y1 [expr {$y1 + $grow}] } else { set y0 [expr {$y0 - $grow}] }
    }
    rect m1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# ---- multi-finger cells: strips of shared source/drain columns ----

# X of N contact columns from X0 at the contacted gate pitch (Gat.a +
# 2 x Cnt.f + Cnt.a): neighbouring columns share one gate between them.
proc ::wsd::rowdraw::columns {x0 n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [snap [expr {$x0 + $i * [v contacted_pitch]}]] }
    return $out
}

# The NMOS and PMOS strips under the contact columns COLS (x of each
# column's centre, left to right; each end column keeps Cnt.c from the
# strip's end) and one gate of length L centred between each two
# neighbouring columns, across both bands. Finger widths WN and WP.
# Returns {n {y0 y1} p {y0 y1} gates {x_left ...}}.
proc ::wsd::rowdraw::mos_strips {cols wn wp {l ""}} {
    if {$l eq ""} { set l $::wsd::rule::gat_width }
    set half [expr {$::wsd::rule::cont / 2.0 + $::wsd::rule::act_enc_cont}]
    set x0 [expr {[lindex $cols 0] - $half}]
    set x1 [expr {[lindex $cols end] + $half}]
    if {$x0 < [v edge_activ] - 1e-9} { error "strip starts at $x0, closer than edge_activ to the cell edge" }
    set n [diffusion n $x0 $x1 $wn]
    set p [diffusion p $x0 $x1 $wp]
    set gates {}
    foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {
        set xg [snap [expr {($a + $b) / 2.0 - $l / 2.0}]]
        if {$xg - ($a + $::wsd::rule::cont / 2.0) < $::wsd::rule::cont_gat - 1e-9 ||
            ($b - $::wsd::rule::cont / 2.0) - ($xg + $l) < $::wsd::rule::cont_gat - 1e-9} {
            error "columns $a and $b are too close for a gate between them (Cnt.f)"
        }
        gate $xg [lindex $n 0] [lindex $p 1] $l
        lappend gates $xg
    }
    return [list n $n p $p gates $gates]
}

# A GatPoly bar on the gate track from x0 to x1 (as tall as a gate pad):
# joins gates and gate pads between the bands, under any Metal1.
proc ::wsd::rowdraw::gate_bar {x0 x1} {
    set pad [v gate_pad]
    rect poly $x0 [expr {[v gate_y] - $pad/2.0}] $x1 [expr {[v gate_y] + $pad/2.0}]
}

# A gate contact as gate_contact, but with its Metal1 endcaps along y:
# for a contact whose neighbours along x are too close for the endcaps.
proc ::wsd::rowdraw::gate_contact_v {cx cy} {
    set c $::wsd::rule::cont
    set pad [v gate_pad]
    crect poly $cx $cy $pad $pad
    crect pc $cx $cy $c $c
    set e $::wsd::rule::m1_endcap
    set m [list [expr {$cx - $c/2.0}] [expr {$cy - $c/2.0 - $e}] [expr {$cx + $c/2.0}] [expr {$cy + $c/2.0 + $e}]]
    rect m1 {*}$m
    return $m
}

# A source column of TYPE (n or p) at cx to its rail (n: VSS, p: VDD),
# its cuts from the strip {y0 y1} less Cnt.c, and its Metal1 kept at or
# below (n) / above (p) LIMIT (a neighbour's Metal1 less M1.b) when given.
proc ::wsd::rowdraw::rail_column {type cx strip {limit ""}} {
    lassign $strip y0 y1
    set enc $::wsd::rule::act_enc_cont
    set e $::wsd::rule::m1_endcap
    set c0 [expr {$y0 + $enc}]; set c1 [expr {$y1 - $enc}]
    if {$limit ne ""} {
        if {$type eq "n"} { set c1 [expr {min($c1, $limit - $e)}] } else { set c0 [expr {max($c0, $limit + $e)}] }
    }
    if {$c1 - $c0 < $::wsd::rule::cont - 1e-9} { error "source column at $cx: no room for a cut below/above $limit" }
    set m [contacts [dict get {n ndc p pdc} $type] $cx $c0 $c1]
    if {$type eq "n"} { to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3] } else { to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1] }
    return $m
}

# A drain column at cx: cuts over both strips {y0 y1} (NMOS, PMOS), one
# Metal1 column joining them across the gate track. Returns its Metal1.
proc ::wsd::rowdraw::drain_column {cx nstrip pstrip} {
    set dn [sd_contacts n $cx {*}$nstrip]
    set dp [sd_contacts p $cx {*}$pstrip]
    join_m1 $dn $dp
    return [list [lindex $dn 0] [lindex $dn 1] [lindex $dp 2] [lindex $dp 3]]
}

# A whole inverter of NF fingers (1, or even) in SITES sites: source
# columns (even) to the rails, drain columns (odd) joined into Y; every
# gate on one poly bar from A's gate contact on the gate track at the
# first site centre (over the first source column, whose NMOS cuts stop
# M1.b below A's landing); more than one drain column joined by a Metal1
# strap between the bands, M1.b above the NMOS source columns' Metal1.
# Y's Via1 landing on track 5 at site 1 (over the first drain column).
proc ::wsd::rowdraw::inverter {sites nf wn wp} {
    if {$nf != 1 && $nf % 2} { error "inverter: $nf fingers (1 or an even number: sources at both ends)" }
    set w [frame $sites]
    set c $::wsd::rule::cont
    set x0 [expr {[v edge_activ] + $::wsd::rule::act_enc_cont + $c/2.0}]
    set cols [columns $x0 [expr {$nf + 1}]]
    set s [mos_strips $cols $wn $wp]
    set gates [dict get $s gates]
    set a [grow_m1 [signal_pin A 0 [v gate_track]] up]
    set xa [expr {[v site_width] / 2.0}]
    gate_contact $xa [v gate_y]
    gate_bar $xa [expr {[lindex $gates end] + $::wsd::rule::gat_width}]
    set strap_y0 [expr {[v nmos_top] - $::wsd::rule::act_enc_cont + $::wsd::rule::m1_endcap + $::wsd::rule::m1_space}]
    set strap_y1 [expr {$strap_y0 + $::wsd::rule::m1_width}]
    set drains {}
    foreach x $cols i [lsearch -all $cols *] {
        if {$i % 2} {
            lappend drains [drain_column $x [dict get $s n] [dict get $s p]]
        } else {
            set limit [expr {$i == 0 ? [lindex $a 1] - $::wsd::rule::m1_space : ""}]
            rail_column n $x [dict get $s n] $limit
            rail_column p $x [dict get $s p]
        }
    }
    if {[llength $drains] > 1} {
        rect m1 [lindex $drains 0 0] $strap_y0 [lindex $drains end 2] $strap_y1
    }
    signal_pin Y 1 5
    return [list width $w height [v height]]
}

# ---- decoupling capacitors: the cross-coupled MOS capacitor, described in
# the decap cells' generators (cells/<cell>/layout.tcl).

# Centres of as many cuts at Cnt.a + Cnt.b pitch as fit with their edges
# in x0 .. x1, the row centred there.
proc ::wsd::rowdraw::decap_cuts {x0 x1} {
    set c $::wsd::rule::cont
    set pitch [expr {$c + $::wsd::rule::cont_space}]
    set n [expr {int(floor(($x1 - $x0 - $c) / $pitch + 1e-9)) + 1}]
    if {$n < 1} { error "decap: no room for a gate contact in $x0 .. $x1" }
    set first [expr {($x0 + $x1) / 2.0 - ($n - 1) * $pitch / 2.0}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [snap [expr {$first + $i * $pitch}]] }
    return $out
}

# SITES sites, NF fingers per device (NF + 1 contact columns, each
# finger between two). Returns {width W height H wn WN wp WP l L} (um):
# the finger widths and the gate length of each finger.
proc ::wsd::rowdraw::decap {sites nf} {
    set w [frame $sites]
    property LEFclass "CORE SPACER"  ;# the LEF class of filler cells, decaps among them
    set c $::wsd::rule::cont
    set e $::wsd::rule::act_enc_cont_digital   ;# Cnt.c inside DigiBnd (§8.1)
    set me $::wsd::rule::m1_endcap
    set ms $::wsd::rule::m1_space
    set pa $::wsd::rule::pcont_act
    set ge $::wsd::rule::gat_enc_cont
    set cg $::wsd::rule::cont_gat
    # columns along x, the same for both strips: the gate length of the
    # fingers as long as the width allows, the rest split between the ends
    set xl [expr {[v edge_activ] + $e + $c/2.0}]
    set span [expr {$w - 2 * $xl}]
    set l [::wsd::row::grid_down [expr {($span - $nf * (2*$cg + $c)) / $nf}]]
    set pitch [expr {$l + 2*$cg + $c}]
    set xl [snap [expr {$xl + ($span - $nf * $pitch) / 2.0}]]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [snap [expr {$xl + $i * $pitch}]] }
    set a0 [expr {[lindex $cols 0] - $c/2.0 - $e}]
    set a1 [expr {[lindex $cols end] + $c/2.0 + $e}]
    # along y: the gap between the strips holds both gate-contact rows
    set gap [expr {2 * ($pa + $c + $ge) + $::wsd::rule::gat_space}]
    set lose [expr {$gap - ([v pmos_bottom] - [v nmos_top])}]
    set yn [::wsd::row::grid_down [expr {[v nmos_top] - max($lose, 0) / 2.0}]]
    set yp [expr {$yn + $gap}]
    set n0 [v nmos_bottom]
    set p1 [v pmos_top]
    rect ndiff $a0 $n0 $a1 $yn
    rect pdiff $a0 $yp $a1 $p1
    set nc0 [expr {$yn + $pa}];  set nc1 [expr {$nc0 + $c}]    ;# NA row's cuts
    set pc1 [expr {$yp - $pa}];  set pc0 [expr {$pc1 - $c}]    ;# NB row's cuts
    # The rows' Metal1 has its endcaps above and below the cuts, so a
    # row may end flush with its last cut (M1.c1 note 1, §5.16) and keep
    # M1.b from the other net's column beside it.
    set na_y0 [expr {$nc0 - $me}]; set na_y1 [expr {$nc1 + $me}]
    set nb_y0 [expr {$pc0 - $me}]; set nb_y1 [expr {$pc1 + $me}]
    if {$nb_y0 - $na_y1 < $ms - 1e-9} { error "decap: the gate rows are closer than M1.b" }
    set rail [expr {[v rail_width] / 2.0}]
    # contact columns: even NB (NMOS) / VDD (PMOS), odd VSS (NMOS) / NA (PMOS)
    foreach x $cols i [lsearch -all $cols *] {
        if {$i % 2 == 0} {
            set m [contacts ndc $x [expr {max($n0 + $e, $rail + $ms + $me)}] [expr {$yn - $e}]]
            rect m1 [lindex $m 0] [lindex $m 1] [lindex $m 2] $nb_y1
            set m [contacts pdc $x [expr {max($yp + $e, $nb_y1 + $ms + $me)}] [expr {$p1 - $e}]]
            to_rail VDD [lindex $m 0] [lindex $m 2] [lindex $m 1]
        } else {
            set m [contacts ndc $x [expr {$n0 + $e}] [expr {min($yn - $e, $na_y0 - $ms - $me)}]]
            to_rail VSS [lindex $m 0] [lindex $m 2] [lindex $m 3]
            set m [contacts pdc $x [expr {$yp + $e}] [expr {$p1 - $e}]]
            rect m1 [lindex $m 0] $na_y0 [lindex $m 2] [lindex $m 3]
        }
    }
    # fingers: each gate reaches over its contact row; the NA cuts keep
    # M1.b from the finger's NB column, the NB cuts from its NA column
    set clear [expr {$c/2.0 + $ms}]
    set rows [dict create]
    for {set k 0} {$k < $nf} {incr k} {
        set ca [lindex $cols $k]; set cb [lindex $cols $k+1]
        set g0 [expr {$ca + $c/2.0 + $cg}]
        set g1 [expr {$cb - $c/2.0 - $cg}]
        rect poly $g0 [expr {$n0 - $::wsd::rule::gat_endcap}] $g1 [expr {$nc1 + $ge}]
        rect poly $g0 [expr {$pc0 - $ge}] $g1 [expr {$p1 + $::wsd::rule::gat_endcap}]
        set lo [expr {$g0 + $ge}]; set hi [expr {$g1 - $ge}]
        # the finger's even column is its left one when k is even
        set even [expr {$k % 2 == 0 ? $ca : $cb}]
        set odd  [expr {$k % 2 == 0 ? $cb : $ca}]
        set ieven [expr {$k % 2 == 0 ? $k : $k + 1}]
        set iodd  [expr {$k % 2 == 0 ? $k + 1 : $k}]
        if {$even < $odd} {
            set na [decap_cuts [expr {max($lo, $even + $clear)}] $hi]
            set nb [decap_cuts $lo [expr {min($hi, $odd - $clear)}]]
        } else {
            set na [decap_cuts $lo [expr {min($hi, $even - $clear)}]]
            set nb [decap_cuts [expr {max($lo, $odd + $clear)}] $hi]
        }
        foreach x $na { rect pc [expr {$x - $c/2.0}] $nc0 [expr {$x + $c/2.0}] $nc1 }
        foreach x $nb { rect pc [expr {$x - $c/2.0}] $pc0 [expr {$x + $c/2.0}] $pc1 }
        dict lappend rows na$iodd [expr {[lindex $na 0] - $c/2.0}] [expr {[lindex $na end] + $c/2.0}]
        dict lappend rows nb$ieven [expr {[lindex $nb 0] - $c/2.0}] [expr {[lindex $nb end] + $c/2.0}]
    }
    # Each net's row is cut where the other net's columns cross it, so the
    # gates of each device are joined in GatPoly along their contact row
    # (Gat.d, §5.8, from the strip; Cnt.f, §5.14, from its cuts): every
    # NB segment reaches every PMOS gate and every NA segment every NMOS
    # gate through it. Each column's row segment: its own column and the
    # cuts of the fingers on both sides of it.
    set gx0 [expr {[lindex $cols 0] + $c/2.0 + $cg}]
    set gx1 [expr {[lindex $cols end] - $c/2.0 - $cg}]
    rect poly $gx0 [expr {$nc0 - $ge}] $gx1 [expr {$nc1 + $ge}]
    rect poly $gx0 [expr {$pc0 - $ge}] $gx1 [expr {$pc1 + $ge}]
    foreach x $cols i [lsearch -all $cols *] {
        set key [expr {$i % 2 ? "na$i" : "nb$i"}]
        set xs [concat [dict get $rows $key] [expr {$x - $c/2.0}] [expr {$x + $c/2.0}]]
        set xs [lsort -real $xs]
        if {$i % 2} {
            rect m1 [lindex $xs 0] $na_y0 [lindex $xs end] $na_y1
        } else {
            rect m1 [lindex $xs 0] $nb_y0 [lindex $xs end] $nb_y1
        }
    }
    return [list width $w height [v height] wn [format %.3f [expr {$yn - $n0}]] \
        wp [format %.3f [expr {$p1 - $yp}]] l [format %.3f $l]]
}
