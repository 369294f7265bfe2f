# Row-cell LEF check (whetstone-div specification, §3 and §8.5): a row
# cell's LEF states the cell the row template (config/row_template.tcl)
# and the cell's description (cells/<cell>/cell.tcl) say it is.
#
#   tclsh flow/lef/check_row_lef.tcl CELL.lef CELL
#
# MACRO CELL must have: CLASS CORE (or a subclass that fits, below); SITE
# the template's site_name (wsd_site); SYMMETRY X Y; ORIGIN 0 0;
# FOREIGN CELL; SIZE a whole number of site_width by exactly one row
# (height); exactly the description's ports as pins, each with its
# DIRECTION and USE; every pin shape on Metal1 (§3: rails and pins on
# Metal1); a power pin's shape is the VDD rail (rail_width centred on
# y = height) and a ground pin's the VSS rail (centred on y = 0), each from
# x = 0 to the width; every other pin's shape holds a Via1 landing
# (via1_landing_w x via1_landing_h, the tech LEF's Via1_XX Metal1) centred
# on a Metal1 track (m1_tracks) and a site centre (m2_tracks), so a router
# reaches it on both grids. Other cells' MACROs in the file are ignored.
# Exit 0 on a pass; 1 naming every failure (or a missing or garbled file);
# 2 on a usage error.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config row_template.tcl]

proc fail {msg} {
    puts stderr "row LEF check FAIL: $msg"
    exit 1
}
if {$argc != 2} {
    puts stderr "usage: tclsh flow/lef/check_row_lef.tcl CELL.lef CELL"
    exit 2
}
lassign $argv path cell
if {![file isfile $path]} { fail "file not found: $path" }
if {[catch {::wsd::cell::read $cell} msg]} { fail $msg }
if {[::wsd::cell::kind $cell] ni {row_logic row_physical}} { fail "$cell is not a row cell (kind [::wsd::cell::kind $cell])" }
if {[catch {open $path r} fh]} { fail "cannot read $path: $fh" }
set text [read $fh]
close $fh

# ---- tokens
source [file join $here lef_tokens.tcl]
lef_tokens $text
# The tokens of one statement up to its ';' (the ';' dropped).
proc statement {} {
    set out {}
    while {[set t [take]] ne ";"} { lappend out $t }
    return $out
}
proc number {t what} {
    if {![string is double -strict $t]} { fail "$what: '$t' is not a number" }
    return $t
}

# ---- the MACRO of CELL: {class site symmetry origin size foreign pins}
# pins: name -> {direction use shapes}, shapes a list of {layer x0 y0 x1 y1}
proc read_pin {macro pin} {
    set d [dict create direction "" use "" shapes {}]
    while 1 {
        set t [take]
        switch -- $t {
            END {
                set n [take]
                if {$n ne $pin} { fail "$macro: PIN $pin closed by 'END $n'" }
                return $d
            }
            DIRECTION { dict set d direction [join [statement]] }
            USE { dict set d use [join [statement]] }
            PORT {
                set layer ""
                while {[set t [take]] ne "END"} {
                    switch -- $t {
                        LAYER { set layer [lindex [statement] 0] }
                        RECT {
                            set s [statement]
                            if {[lindex $s 0] eq "MASK"} { set s [lrange $s 2 end] }
                            if {[llength $s] != 4} { fail "$macro: PIN $pin: RECT '[join $s]' is not four numbers" }
                            foreach v $s { number $v "$macro PIN $pin RECT" }
                            if {$layer eq ""} { fail "$macro: PIN $pin: RECT before any LAYER" }
                            lassign $s x0 y0 x1 y1
                            dict lappend d shapes [list $layer [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
                                [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]]
                        }
                        default { fail "$macro: PIN $pin: '[join [concat $t [statement]]]' in a PORT (only LAYER and RECT are read)" }
                    }
                }
            }
            default { statement }
        }
    }
}

set macro ""
while {$pos < $ntok} {
    set t [take]
    if {$t eq "PROPERTYDEFINITIONS"} {
        while {!([take] eq "END" && [peek] eq "PROPERTYDEFINITIONS")} {}
        take
        continue
    }
    if {$t ne "MACRO"} continue
    set name [take]
    set m [dict create class "" site "" symmetry "" origin "" size "" foreign "" pins {}]
    while 1 {
        set t [take]
        switch -- $t {
            CLASS    { dict set m class [statement] }
            SITE     { dict set m site [statement] }
            SYMMETRY { dict set m symmetry [statement] }
            ORIGIN   { dict set m origin [statement] }
            FOREIGN  { dict set m foreign [statement] }
            SIZE {
                set s [statement]
                if {[llength $s] != 3 || [lindex $s 1] ne "BY"} { fail "$name: SIZE '[join $s]' is not 'W BY H'" }
                dict set m size [list [number [lindex $s 0] "$name SIZE"] [number [lindex $s 2] "$name SIZE"]]
            }
            PIN {
                set pin [take]
                if {[dict exists $m pins $pin]} { fail "$name: PIN $pin twice" }
                dict set m pins $pin [read_pin $name $pin]
            }
            OBS { while {[take] ne "END"} {} }
            END {
                set n [take]
                if {$n ne $name} { fail "MACRO $name closed by 'END $n'" }
                break
            }
            default { statement }
        }
    }
    if {$name eq $cell} { set macro $m }
}
if {$macro eq ""} { fail "no MACRO $cell in $path" }

# ---- the checks; every failure is named
set eps 1e-6
set errors {}
proc bad {msg} { global errors; lappend errors $msg }
proc near {a b} { global eps; expr {abs($a - $b) < $eps} }

set sw [::wsd::row::value site_width]
set h [::wsd::row::value height]
# CORE, or a LEF CORE subclass that fits the cell (the kit's fills and
# decaps are CORE SPACER): SPACER or WELLTAP for a cell without a signal
# pin, TIEHIGH or TIELOW for one with a single output.
set class [dict get $macro class]
set signals [lmap p [::wsd::cell::ports $cell] {
    expr {[dict get [::wsd::cell::port_info $cell $p] use] in {power ground} ? [continue] : $p}
}]
set outputs [lmap p $signals { expr {[dict get [::wsd::cell::port_info $cell $p] direction] eq "output" ? $p : [continue]} }]
if {[lindex $class 0] ne "CORE" || [llength $class] > 2} {
    bad "CLASS '[join $class]', not CORE"
} elseif {[llength $class] == 2} {
    set sub [lindex $class 1]
    if {!(($sub in {SPACER WELLTAP} && ![llength $signals])
          || ($sub in {TIEHIGH TIELOW} && [llength $signals] == 1 && [llength $outputs] == 1))} {
        bad "CLASS 'CORE $sub' does not fit $cell (signal pins: [expr {[llength $signals] ? $signals : {none}}])"
    }
}
set site_name $::wsd::row::site_name
if {[dict get $macro site] ne $site_name} { bad "SITE '[join [dict get $macro site]]', not $site_name" }
if {[lsort [dict get $macro symmetry]] ne {X Y}} { bad "SYMMETRY '[join [dict get $macro symmetry]]', not X Y" }
if {[dict get $macro foreign] eq "" || [lindex [dict get $macro foreign] 0] ne $cell} {
    bad "FOREIGN '[join [dict get $macro foreign]]', not $cell (the GDS cell of the same name)"
}
set origin [dict get $macro origin]
if {[llength $origin] != 2 || ![string is double -strict [lindex $origin 0]] || ![string is double -strict [lindex $origin 1]]
        || ![near [lindex $origin 0] 0] || ![near [lindex $origin 1] 0]} {
    bad "ORIGIN '[join $origin]', not 0 0 (the template's frame starts at the origin)"
}
set w ""
if {[dict get $macro size] eq ""} {
    bad "no SIZE"
} else {
    lassign [dict get $macro size] w sy
    set sites [expr {$w / $sw}]
    if {$w <= 0 || abs($sites - round($sites)) > $eps} {
        bad "SIZE width $w is not a whole number of $sw um sites ([format %.4f $sites] sites)"
        set w ""
    }
    if {![near $sy $h]} { bad "SIZE height $sy is not the row height $h" }
}

set ports [::wsd::cell::ports $cell]
set pins [dict get $macro pins]
foreach p $ports { if {![dict exists $pins $p]} { bad "no PIN $p (a port of the description)" } }
dict for {p -} $pins { if {$p ni $ports} { bad "PIN $p is not a port of $cell (ports: $ports)" } }

# Is the box X0 Y0 X1 Y1 covered by the union of RECTS? The box is cut at
# every rect edge inside it; each piece's centre must lie in some rect.
proc covered {box rects} {
    global eps
    lassign $box bx0 by0 bx1 by1
    set xs [list $bx0 $bx1]; set ys [list $by0 $by1]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        foreach x [list $x0 $x1] { if {$x > $bx0 && $x < $bx1} { lappend xs $x } }
        foreach y [list $y0 $y1] { if {$y > $by0 && $y < $by1} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set in 0
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                if {$cx > $x0 - $eps && $cx < $x1 + $eps && $cy > $y0 - $eps && $cy < $y1 + $eps} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

set lw [::wsd::row::value via1_landing_w]
set lh [::wsd::row::value via1_landing_h]
set rw [::wsd::row::value rail_width]
foreach p $ports {
    if {![dict exists $pins $p]} continue
    set info [::wsd::cell::port_info $cell $p]
    set pin [dict get $pins $p]
    set want_dir [string toupper [dict get $info direction]]
    set want_use [string toupper [dict get $info use]]
    if {[dict get $pin direction] ne $want_dir} { bad "PIN $p: DIRECTION '[dict get $pin direction]', the description says $want_dir" }
    if {[dict get $pin use] ne $want_use} { bad "PIN $p: USE '[dict get $pin use]', the description says $want_use" }
    set shapes [dict get $pin shapes]
    if {![llength $shapes]} { bad "PIN $p: no shape"; continue }
    set m1 {}
    foreach s $shapes {
        if {[lindex $s 0] ne "Metal1"} { bad "PIN $p: a shape on [lindex $s 0] (row-cell pins are on Metal1, §3)"; continue }
        lappend m1 [lrange $s 1 end]
    }
    if {$w eq ""} continue
    switch -- [dict get $info use] {
        power - ground {
            set yc [expr {[dict get $info use] eq "power" ? $h : 0.0}]
            set rail [list 0.0 [expr {$yc - $rw/2.0}] $w [expr {$yc + $rw/2.0}]]
            set on 0
            foreach r $m1 {
                set same 1
                foreach a $r b $rail { if {![near $a $b]} { set same 0 } }
                if {$same} { set on 1 }
            }
            if {!$on} {
                bad "PIN $p ([dict get $info use]): no Metal1 shape is the rail [join [lmap v $rail {format %.3f $v}]] (rail_width $rw centred on y = $yc, x = 0 .. $w); shapes: $m1"
            }
        }
        default {
            set found ""
            foreach y [::wsd::row::m1_tracks] {
                foreach x [::wsd::row::m2_tracks $w] {
                    set box [list [expr {$x - $lw/2.0}] [expr {$y - $lh/2.0}] [expr {$x + $lw/2.0}] [expr {$y + $lh/2.0}]]
                    if {[covered $box $m1]} { set found "$x $y"; break }
                }
                if {$found ne ""} break
            }
            if {$found eq ""} {
                bad "PIN $p: its Metal1 $m1 holds no Via1 landing ($lw x $lh um) centred on a Metal1 track (y in [::wsd::row::m1_tracks]) and a site centre (x in [::wsd::row::m2_tracks $w])"
            }
        }
    }
}

if {[llength $errors]} {
    foreach e $errors { puts stderr "row LEF check FAIL: $cell: $e" }
    exit 1
}
puts "row LEF check PASS: $cell in $path: CLASS [join $class] on $site_name, SYMMETRY X Y, [expr {round($w / $sw)}] site(s) by one row, [llength $ports] pins as described, rails and Via1 landings on the grids"
exit 0
