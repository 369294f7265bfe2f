# Painting helpers for the project's Magic generators. Coordinates in um,
# snapped to the kit's grid. Sourced inside Magic (magic -dnull) after
# flow/magic/rules.tcl.
namespace eval ::wsd::paint {
    namespace export *
    # Cells drawn in this Magic process (draw_cell), sub-cells first.
    variable drawn {}
}

proc ::wsd::paint::snap {v} {
    set g $::wsd::rule::grid
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# Paint LAYER over the rectangle (x0,y0)-(x1,y1).
proc ::wsd::paint::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle on $layer: $x0 $y0 $x1 $y1"
    }
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# A rectangle of LAYER centred on (cx,cy), w by h.
proc ::wsd::paint::crect {layer cx cy w h} {
    rect $layer [expr {$cx - $w/2.0}] [expr {$cy - $h/2.0}] \
        [expr {$cx + $w/2.0}] [expr {$cy + $h/2.0}]
}

# A via between metal N and N+1 (v1: m1-m2, v2: m2-m3) at (cx,cy), with
# square landing pads of side PAD on both metals (endcap rule on every side).
# Magic's via type is the cut plus its minimum metal enclosure.
proc ::wsd::paint::via {cut cx cy {pad 0.30}} {
    set lower [dict get {v1 m1 v2 m2} $cut]
    set upper [dict get {v1 m2 v2 m3} $cut]
    crect $lower $cx $cy $pad $pad
    crect $upper $cx $cy $pad $pad
    set v [expr {$::wsd::rule::via + 2*$::wsd::rule::mx_enc_via}]
    crect $cut $cx $cy $v $v
}

# A Via1/Via2 stack from Metal1 to Metal3 at (cx,cy); its Metal2 island is
# sized to the Metal(n) minimum area (Mn.d).
proc ::wsd::paint::via_stack {cx cy {pad 0.30}} {
    via v1 $cx $cy $pad
    via v2 $cx $cy $pad
    set side [expr {ceil(sqrt($::wsd::rule::mx_area) / 0.01) * 0.01}]
    crect m2 $cx $cy $side $side
}

# Label the box (x0,y0)-(x1,y1) on LAYER as port NAME of the cell being
# drawn; the label covers the pin's shape, which LEF writes as the pin. Its
# order, direction (LEF DIRECTION) and use (LEF USE) are the description's.
proc ::wsd::paint::pin {name layer x0 y0 x1 y1} {
    variable drawing
    set cell [dict get $drawing cell]
    set ports [::wsd::cell::ports $cell]
    set index [lsearch -exact $ports $name]
    if {$index < 0} { error "pin $name is not a port of $cell (ports: $ports)" }
    if {$name in [dict get $drawing pins]} { error "pin $name of $cell drawn twice" }
    dict lappend drawing pins $name
    set info [::wsd::cell::port_info $cell $name]
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make [expr {$index + 1}]
    # By name: the box may hold another pin's label too.
    port $name class [dict get $info direction]
    port $name use [dict get $info use]
}

# Draw CELL at the validated parameter dict PARAMS into a Magic cell of
# that name, with its generator cells/CELL/layout.tcl (which may draw
# sub-cells through this proc too). Fails unless every port of the
# description is drawn once. Returns the generator's {width W height H}.
proc ::wsd::paint::draw_cell {cell params} {
    variable drawing
    set outer [expr {[info exists drawing] ? $drawing : ""}]
    if {[namespace which ::${cell}::draw] eq ""} {
        uplevel #0 [list source [file join $::wsd::root cells $cell layout.tcl]]
    }
    load $cell -silent
    uplevel #0 {snap internal}  ;# Magic dispatches its commands by their plain name
    set drawing [dict create cell $cell pins {}]
    set size [::${cell}::draw $params]
    variable drawn
    set drawn [concat [lsearch -all -inline -not -exact $drawn $cell] [list $cell]]
    set missing {}
    foreach p [::wsd::cell::ports $cell] {
        if {$p ni [dict get $drawing pins]} { lappend missing $p }
    }
    if {[llength $missing]} { error "$cell: ports not drawn: $missing" }
    set drawing $outer
    return $size
}

# A row of nmos fingers with vertical gates along x.
#   x0,y0   lower-left corner of the diffusion
#   fw      finger width (diffusion height)
#   l       gate length
#   ngates  number of gates; regions (source/drain) = ngates + 1
# Paints diffusion, gate fingers (from gy0 to gy1), a contact column and its
# Metal1 on every region. Returns a dict: region centre x list, gate x0/x1
# lists, contact/metal y extents, right edge.
proc ::wsd::paint::nmos_row {x0 y0 fw l ngates gy0 gy1} {
    set c     $::wsd::rule::cont
    set enc   $::wsd::rule::act_enc_cont
    # A finger narrower than one contact with its Activ enclosure (Cnt.a +
    # 2 x Cnt.c) leaves its regions without a contact: the fingers would
    # come out as devices in series, another circuit than the one drawn for.
    if {$fw < 2*$enc + $c - 1e-9} {
        error [format "finger width %.3f um is below one contact and its Activ enclosure (Cnt.a + 2 x Cnt.c = %.3f um): the regions would hold no contact" $fw [expr {2*$enc + $c}]]
    }
    # A finger off the grid would be painted rounded: the drawn W would no
    # longer be the schematic's (flow/cell/describe.tcl refuses such sizes
    # first; this guards any other caller).
    foreach {what v} [list "finger width" $fw "gate length" $l] {
        set n [expr {$v / $::wsd::rule::grid}]
        if {abs($n - round($n)) > 1e-6} {
            error [format "%s %.6g um is off the kit's %.3f um grid: it would be drawn rounded, unlike its schematic" $what $v $::wsd::rule::grid]
        }
    }
    set cg    $::wsd::rule::cont_gat
    set end   [expr {$enc + $c + $cg}]         ;# outer region length
    set inner [expr {2 * $cg + $c}]            ;# region between two gates
    set x1 [expr {$x0 + 2*$end + $ngates*$l + ($ngates-1)*$inner}]
    rect ndiff $x0 $y0 $x1 [expr {$y0 + $fw}]
    set centres [list [expr {$x0 + $enc + $c/2.0}]]
    set gx0 {}; set gx1 {}
    set x [expr {$x0 + $end}]
    for {set g 0} {$g < $ngates} {incr g} {
        lappend gx0 $x
        lappend gx1 [expr {$x + $l}]
        rect poly $x $gy0 [expr {$x + $l}] $gy1
        set x [expr {$x + $l}]
        if {$g < $ngates - 1} {
            lappend centres [expr {$x + $inner/2.0}]
            set x [expr {$x + $inner}]
        }
    }
    lappend centres [expr {$x1 - $enc - $c/2.0}]
    set cy0 [expr {$y0 + $enc}]
    set cy1 [expr {$y0 + $fw - $enc}]
    set my0 [expr {$cy0 - $::wsd::rule::m1_endcap}]
    set my1 [expr {$cy1 + $::wsd::rule::m1_endcap}]
    set mw  [expr {$c + 2*$::wsd::rule::m1_endcap}]
    foreach cx $centres {
        rect ndc [expr {$cx - $c/2.0}] $cy0 [expr {$cx + $c/2.0}] $cy1
        rect m1  [expr {$cx - $mw/2.0}] $my0 [expr {$cx + $mw/2.0}] $my1
    }
    return [dict create centres $centres gx0 $gx0 gx1 $gx1 \
        my0 $my0 my1 $my1 mw $mw x1 $x1 y1 [expr {$y0 + $fw}]]
}

# A poly contact with its GatPoly pad and Metal1 pad centred on (cx,cy).
proc ::wsd::paint::poly_contact {cx cy} {
    set c $::wsd::rule::cont
    set pad [expr {$c + 2*$::wsd::rule::gat_enc_cont}]
    crect poly $cx $cy $pad $pad
    crect pc   $cx $cy $c $c
    crect m1   $cx $cy $pad $pad
}

# An rppd resistor with a vertical body: centre x CX, body from Y0 to Y0+L,
# width W; poly heads with contacts and Metal1 pads of height PADH at both
# ends. Head geometry follows the kit's rppd device generator (0.43 um heads).
# Returns the head contact centre y values {bottom top}.
proc ::wsd::paint::rppd {cx y0 w l {padh 0.30}} {
    set head 0.43
    set hw [expr {$w / 2.0}]
    set y1 [expr {$y0 + $l}]
    rect ppolyres [expr {$cx - $hw}] $y0 [expr {$cx + $hw}] $y1
    rect poly [expr {$cx - $hw}] [expr {$y0 - $head}] [expr {$cx + $hw}] $y0
    rect poly [expr {$cx - $hw}] $y1 [expr {$cx + $hw}] [expr {$y1 + $head}]
    # contact bar across the head, 0.20 um from the body (SalBlock to Cont, Rppd.c)
    set cw [expr {$w - 2*$::wsd::rule::gat_enc_cont}]
    set cb [expr {$y0 - 0.20 - $::wsd::rule::cont/2.0}]
    set ct [expr {$y1 + 0.20 + $::wsd::rule::cont/2.0}]
    foreach cy [list $cb $ct] {
        crect pc $cx $cy $cw $::wsd::rule::cont
        crect m1 $cx $cy [expr {$w - 0.04}] $padh
    }
    return [list $cb $ct]
}
