# wsd_scl_div2 layout generator (Magic Tcl), whetstone-div specification, §4.
#
# Divide-by-2 built from two wsd_scl_latch instances (cells/wsd_scl_div2/cell.tcl
# gives the nets). XMASTER sits at the origin; XSLAVE is mirrored about the
# vertical axis and abuts it on the right, so both latches' outputs lie near
# the shared edge and the rails, tap strips and VBIAS Metal3 track run
# through as one. Routing lies over the latches on Metal2-Metal4; Metal5
# stays free above the cell.
#   Data: one Metal4 track per net on the latches' D/DN pad row and beside
#   it, bottom to top MQN, Q, MQ, QN, so that no track runs beside the other
#   half of its own pair. Each starts with a via on its source latch's output
#   wiring where that reaches the track, nearest the shared edge (Via3 on
#   Metal3, or Via2/Via3 on Metal2), and ends on a Metal3 column to the
#   destination D/DN pad (Via2, a Metal2 jog where the latch's Metal3 leaves
#   no room over the pad, Via1). The Q and QN tracks are the div2's pins.
#   Clock: each CK/CKN pad -> Metal2 column -> Via2/Via3 -> one Metal4 track
#   per net above VBIAS (the pins); the master's CK pad takes CKN and its
#   CKN pad takes CK.
# Every position comes from the latch's pin labels and from probes of its
# paint and nodes, nothing from its size, so the cell follows the latch's
# sizing; a route that would not clear the latch's own wiring stops the draw.

namespace eval wsd_scl_div2 {
    variable pad 0.30   ;# via landing pad and track width, as the latch's
    variable sp         ;# Mn.b (§5.17)
    variable pitch      ;# Metal2-4 track pitch at Mn.b
    # Data tracks 0.85 apart and data columns twice Mn.b from the latch's
    # Metal3 where they fit: in Magic's extraction this took the four data
    # nets from 6.0-6.5 fF (minimum pitch and space) to 5.2-6.0 fF each,
    # the Metal3 added being less than the coupling removed.
    variable dpitch 0.85
    variable plen       ;# pad length of a lone Via2/Via3 island for Mn.d (§5.17)
    variable cut        ;# Magic via type: cut (Vn.a) plus its enclosure (Vn.c), §5.20
    variable width      ;# of the div2
}

proc wsd_scl_div2::setup {} {
    variable pad; variable sp; variable pitch; variable plen; variable cut
    set g $::wsd::rule::grid
    set sp $::wsd::rule::mx_space
    set pitch [expr {$pad + $sp}]
    set plen [expr {ceil($::wsd::rule::mx_area / $pad / $g - 1e-9) * $g}]
    set cut [expr {$::wsd::rule::via + 2*$::wsd::rule::mx_enc_via}]
}

# Label NAME of the edit cell: {cx cy x0 y0 x1 y1} (um).
proc wsd_scl_div2::label_at {name} {
    box 0um 0um 0um 0um
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $x0 $y0 $x1 $y1]
}

# 1 if the edit cell has no paint of TYPES (Magic names, contacts included)
# within Mn.b of the rectangle R; shapes that only touch the grown box do
# not count (Magic selects strict overlaps).
proc wsd_scl_div2::clear {types r} {
    variable sp
    lassign $r x0 y0 x1 y1
    box [::wsd::paint::snap [expr {$x0 - $sp}]]um [::wsd::paint::snap [expr {$y0 - $sp}]]um \
        [::wsd::paint::snap [expr {$x1 + $sp}]]um [::wsd::paint::snap [expr {$y1 + $sp}]]um
    select clear
    select area
    set found [lindex [what -list] 0]
    select clear
    foreach t $found { if {$t in $types} { return 0 } }
    return 1
}

# A vertical strip a pad wide centred on X from Y0 to Y1 (either order), its
# ends a half pad past them, grown about its centre to the Mn.d length.
proc wsd_scl_div2::vstrip {x y0 y1} {
    variable pad; variable plen
    set lo [expr {min($y0, $y1) - $pad/2.0}]
    set hi [expr {max($y0, $y1) + $pad/2.0}]
    if {$hi - $lo < $plen} {
        set c [expr {($lo + $hi) / 2.0}]
        set lo [expr {$c - $plen/2.0}]; set hi [expr {$c + $plen/2.0}]
    }
    return [list [expr {$x - $pad/2.0}] $lo [expr {$x + $pad/2.0}] $hi]
}
proc wsd_scl_div2::hstrip {y x0 x1} {
    lassign [vstrip $y $x0 $x1] a b c d
    return [list $b $a $d $c]
}

# Candidate column x values in grid steps outward from X0, nearest first.
proc wsd_scl_div2::candidates {x0} {
    set g $::wsd::rule::grid
    set out [list $x0]
    for {set i 1} {$i <= 400} {incr i} { lappend out [expr {$x0 + $i*$g}] [expr {$x0 - $i*$g}] }
    return $out
}

# The first candidate x for a Metal3 column from Y0 to Y1 that clears the
# latch's Metal3 and the columns in PLACED ({x ylo yhi} each) by Mn.b;
# within a pitch of the first candidate, twice that from the latch's Metal3
# is taken first.
proc wsd_scl_div2::column {net xs y0 y1 placed} {
    variable pitch; variable sp
    foreach gap [list [expr {2*$sp}] $sp] {
        foreach x $xs {
            set x [::wsd::paint::snap $x]
            if {$gap > $sp && abs($x - [lindex $xs 0]) > $pitch} continue
            lassign [vstrip $x $y0 $y1] a b c d
            if {![clear {metal3 via2 via3} [list [expr {$a - $gap + $sp}] $b [expr {$c + $gap - $sp}] $d]]} continue
            set ok 1
            foreach col $placed {
                lassign [vstrip {*}$col] - lo - hi
                if {abs([lindex $col 0] - $x) < $pitch - 1e-6
                        && $b < $hi + $sp - 1e-6 && $d > $lo - $sp + 1e-6} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
    }
    error "wsd_scl_div2: no free Metal3 column for $net over the latch ($y0..$y1)"
}

# Latch x of instance INST (m: master, s: mirrored slave) to div2 x, and a rectangle likewise.
proc wsd_scl_div2::at {inst x} {
    variable width
    return [expr {$inst eq "m" ? $x : $width - $x}]
}
proc wsd_scl_div2::place {inst r} {
    lassign $r a b c d
    return [list [expr {min([at $inst $a], [at $inst $c])}] $b [expr {max([at $inst $a], [at $inst $c])}] $d]
}
proc wsd_scl_div2::via3 {cx cy} {
    variable pad; variable cut
    ::wsd::paint::crect m4 $cx $cy $pad $pad
    ::wsd::paint::crect v3 $cx $cy $cut $cut
}

# 1 if a via cut's enclosure about (X,Y), a cut wide and a pad long, lies
# wholly on LAYER (or a contact carrying it) of the edit cell, on the node
# of pin PIN. Coverage is sampled at the corners, edge midpoints and centre:
# a hole in a metal is wider than the samples' pitch (Mn.b).
proc wsd_scl_div2::on_pin {layer pin x y} {
    variable pad; variable cut
    set types [dict get {metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}} $layer]
    set g $::wsd::rule::grid
    set x0 [expr {$x - $cut/2.0}]; set x1 [expr {$x + $cut/2.0}]
    set y0 [expr {$y - $pad/2.0}]; set y1 [expr {$y + $pad/2.0}]
    set ok 1
    foreach sx [list $x0 $x [expr {$x1 - $g}]] {
        foreach sy [list $y0 $y [expr {$y1 - $g}]] {
            set sx [::wsd::paint::snap $sx]
            set sy [::wsd::paint::snap $sy]
            box ${sx}um ${sy}um [::wsd::paint::snap [expr {$sx + $g}]]um [::wsd::paint::snap [expr {$sy + $g}]]um
            select clear
            select area [join $types ,]
            set hit 0
            foreach t [lindex [what -list] 0] { if {$t in $types} { set hit 1 } }
            if {!$hit} { set ok 0; break }
        }
        if {!$ok} break
    }
    if {$ok} {
        box {*}[lmap v [list $x0 $y0 $x1 $y1] {string cat [::wsd::paint::snap $v] um}]
        select clear
        select area [join $types ,]
        if {[lsort -unique [getnode]] ne [list $pin]} { set ok 0 }
    }
    select clear
    return $ok
}

# Where a route can leave pin PIN's wiring at height Y: the place nearest
# XMAX (the shared edge) where a Via3 lands on Metal3 of the pin's node, or a
# Via2/Via3 stack on its Metal2 with a Metal3 island clear of the latch's
# Metal3. Returns {x layer}, x centred on the wire.
proc wsd_scl_div2::access {pin y xmax} {
    variable pad
    set g $::wsd::rule::grid
    set ok {{layer x} {
        upvar 1 pin pin y y
        expr {[on_pin $layer $pin $x $y]
              && ($layer eq "metal3" || [clear {metal3 via2 via3} [vstrip $x $y $y]])}
    } ::wsd_scl_div2}
    # coarse steps narrower than any wire the via fits on
    for {set i 0} {$xmax - $pad/2.0 - $i*0.025 >= $pad/2.0} {incr i} {
        set x [::wsd::paint::snap [expr {$xmax - $pad/2.0 - $i*0.025}]]
        foreach layer {metal3 metal2} {
            if {![apply $ok $layer $x]} continue
            set lo $x; set hi $x
            while {[apply $ok $layer [::wsd::paint::snap [expr {$lo - $g}]]]} { set lo [::wsd::paint::snap [expr {$lo - $g}]] }
            while {[apply $ok $layer [::wsd::paint::snap [expr {$hi + $g}]]]} { set hi [::wsd::paint::snap [expr {$hi + $g}]] }
            set c [::wsd::paint::snap [expr {($lo + $hi) / 2.0}]]
            if {![apply $ok $layer $c]} { set c $lo }
            return [list $c $layer]
        }
    }
    error "wsd_scl_div2: no place where a via reaches the latch's $pin at y $y"
}

proc wsd_scl_div2::draw {p} {
    namespace import -force ::wsd::paint::*
    variable pad; variable sp; variable pitch; variable dpitch; variable cut; variable width
    setup
    set m2types {metal2 via1 via2}
    set m3types {metal3 via2 via3}

    # ---- the latch, and its geometry read from its own cell ----
    set size [draw_cell wsd_scl_latch [::wsd::cell::subcell_params wsd_scl_latch $p]]
    set W [snap [dict get $size width]]
    set H [snap [dict get $size height]]
    if {[lindex [units] 0] ne "microns"} { error "wsd_scl_div2: Magic units are [units], not microns" }
    foreach n {D DN CK CKN Q QN VBIAS VDD VSS} { set L($n) [label_at $n] }
    lassign $L(D)  xD  yD
    lassign $L(DN) xDN yDN
    lassign $L(Q)  - yQ
    lassign $L(QN) - yQN
    lassign $L(CK)  xCK  yCK
    lassign $L(CKN) xCKN yCKN
    lassign $L(VBIAS) - - - vb0 - vb1
    if {abs($yD - $yDN) > 1e-6} { error "wsd_scl_div2: the latch's D and DN pads are at different heights" }

    # Data nets: source instance and pin, destination instance and pin, and
    # the Metal4 track in pitches from the base row: the D/DN pad row, raised
    # if need be so that the lowest tracks stay above the latch's Q/QN tracks,
    # where its output wiring starts. MQ lies on the base row; each track's
    # neighbours belong to the other pair.
    set nets {
        MQN m QN s DN -2
        Q   s Q  m DN -1
        MQ  m Q  s D   0
        QN  s QN m D   1
    }
    set base [expr {max($yD, $yQN + 2*$dpitch, $yQ + $dpitch)}]
    set cols(m) {}; set cols(s) {}
    foreach {net si spin di dpin k} $nets {
        set t($net) [snap [expr {$base + $k*$dpitch}]]
        lassign [access $spin $t($net) $W] xs($net) lay($net)
        # a Metal2 source gets a Metal3 island that the columns keep clear of
        if {$lay($net) eq "metal2"} { lappend cols($si) [list $xs($net) $t($net) $t($net)] }
    }
    # Destination columns: on the pad, or the nearest free place beside it.
    foreach {net si spin di dpin k} $nets {
        set xp($net) [expr {$dpin eq "D" ? $xD : $xDN}]
        set xd($net) [column $net [candidates $xp($net)] $yD $t($net) $cols($di)]
        lappend cols($di) [list $xd($net) $yD $t($net)]
        set jog($net) [hstrip $yD $xp($net) $xd($net)]
        if {![clear $m2types $jog($net)]} { error "wsd_scl_div2: the Metal2 jog of $net to its column hits the latch" }
    }

    # Clock: a Metal2 column from each pad to its net's Metal4 track; the
    # lower track where a Via2/Via3 island clears VBIAS by Mn.b.
    set e1 [snap [expr {max($yCKN, $vb1 + $sp + [lindex [vstrip 0 0 0] 3])}]]
    set e2 [snap [expr {$e1 + $pitch}]]
    if {$e2 + $pitch > $t(MQN) - $pad} { error "wsd_scl_div2: no room for the clock tracks below the data tracks" }
    if {abs($xCK - $xCKN) < $pitch - 1e-6} { error "wsd_scl_div2: the latch's CK and CKN pads are closer than a Metal2 pitch" }
    # {instance pad-x pad-y track-y net}
    set clk [list m $xCK $yCK $e2 CKN  m $xCKN $yCKN $e1 CK \
                  s $xCK $yCK $e1 CK   s $xCKN $yCKN $e2 CKN]
    foreach {inst xp0 yp ye net} $clk {
        if {![clear $m2types [vstrip $xp0 $yp $ye]]} { error "wsd_scl_div2: the Metal2 column of $net from a clock pad hits the latch" }
        if {![clear $m3types [vstrip $xp0 $ye $ye]]} { error "wsd_scl_div2: the Via2/Via3 of $net over a clock pad hits the latch's Metal3" }
    }

    # ---- the div2: instances, then routes in its coordinates ----
    set width [snap [expr {2*$W}]]
    load wsd_scl_div2
    box 0um 0um 0um 0um
    getcell wsd_scl_latch child 0um 0um parent 0um 0um
    identify XMASTER
    getcell wsd_scl_latch h child 0um 0um parent ${width}um 0um
    identify XSLAVE
    lassign [box values] sx0 sy0 sx1 sy1
    select clear
    if {abs($sx0 - $W) > 1e-6 || abs($sx1 - $width) > 1e-6 || abs($sy0) > 1e-6 || abs($sy1 - $H) > 1e-6} {
        error "wsd_scl_div2: the latch's bounding box is not (0,0)-($W,$H)"
    }

    foreach {net si spin di dpin k} $nets {
        # source: Via3 on the latch's Metal3, or Via2, a Metal3 island and Via3 on its Metal2
        set x0 [at $si $xs($net)]
        if {$lay($net) eq "metal2"} {
            rect m3 {*}[place $si [vstrip $xs($net) $t($net) $t($net)]]
            crect v2 $x0 $t($net) $cut $cut
        }
        via3 $x0 $t($net)
        # destination: Via1 on the pad, Metal2 jog, Via2, Metal3 column, Via3
        set x1 [at $di $xd($net)]
        rect m2 {*}[place $di $jog($net)]
        crect v1 [at $di $xp($net)] $yD $cut $cut
        crect v2 $x1 $yD $cut $cut
        rect m3 {*}[place $di [vstrip $xd($net) $yD $t($net)]]
        via3 $x1 $t($net)
        set trk($net) [hstrip $t($net) $x0 $x1]
        rect m4 {*}$trk($net)
    }

    foreach {inst xp0 yp ye net} $clk {
        set xc [at $inst $xp0]
        rect m2 {*}[place $inst [vstrip $xp0 $yp $ye]]
        crect v1 $xc $yp $cut $cut
        rect m3 {*}[place $inst [vstrip $xp0 $ye $ye]]
        crect v2 $xc $ye $cut $cut
        via3 $xc $ye
        lappend ends($net) $xc
        set ey($net) $ye
    }
    foreach net {CK CKN} {
        set trk($net) [hstrip $ey($net) {*}$ends($net)]
        rect m4 {*}$trk($net)
    }

    # rails and the VBIAS track across the whole cell (the latches' run through)
    lassign $L(VDD) - - - vdd0 - vdd1
    lassign $L(VSS) - - - vss0 - vss1
    set r(VDD)   [list 0 $vdd0 $width $vdd1]
    set r(VSS)   [list 0 $vss0 $width $vss1]
    set r(VBIAS) [list 0 $vb0 $width $vb1]
    rect m1 {*}$r(VDD)
    rect m1 {*}$r(VSS)
    rect m3 {*}$r(VBIAS)

    # ---- pins in the description's order; each label covers its shape ----
    foreach {name layer shape} [list CK m4 $trk(CK) CKN m4 $trk(CKN) Q m4 $trk(Q) QN m4 $trk(QN) \
            VBIAS m3 $r(VBIAS) VDD m1 $r(VDD) VSS m1 $r(VSS)] {
        pin $name $layer {*}$shape
    }
    return [dict create width $width height $H]
}
