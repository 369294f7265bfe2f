# LEF pin check, whetstone-div specification, §8.5 (and the §9 fault "a LEF
# pin moved off its shape", for the part a LEF alone can show).
#
# Usage: tclsh flow/lef/check_lef_pins.tcl CELL.lef
# Parses every MACRO and every PIN in it. Fails (exit 1) when the file is
# missing or unparsable, holds no MACRO, a MACRO has no SIZE or no PIN, a PIN
# has no PORT, a PORT has no RECT, a RECT is empty, or a pin RECT lies (even
# partly) outside the macro's SIZE; a POWER or GROUND RECT centred on the
# bottom or top edge (a row cell's rail, shared with the next row) may
# stand out beyond it in y. Exit 0 otherwise; 2 on a usage error.
#
# Coordinates: LEF geometry is given in the macro's own frame and ORIGIN ox oy
# shifts it onto the placement point, so the cell spans
# (-ox, -oy) .. (SIZE_x - ox, SIZE_y - oy) in the frame the RECTs use.

proc fail {msg} {
    puts stderr "LEF pin check FAIL: $msg"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: tclsh check_lef_pins.tcl CELL.lef"
    exit 2
}
set path [lindex $argv 0]
if {![file isfile $path]} { fail "file not found: $path" }
if {[catch {open $path r} fh]} { fail "cannot read $path: $fh" }
set text [read $fh]
close $fh

source [file join [file dirname [file normalize [info script]]] lef_tokens.tcl]
lef_tokens $text

# Skip to and past the next ';'.
proc skip_statement {} { while {[take] ne ";"} {} }
proc number {what} {
    set t [take]
    if {![string is double -strict $t]} { fail "$what: expected a number, found '$t'" }
    return $t
}
proc expect {want what} {
    set t [take]
    if {$t ne $want} { fail "$what: expected '$want', found '$t'" }
}

set eps 1e-6
set macros 0
set pins_checked 0
set rects_checked 0

while {$pos < $ntok} {
    set t [take]
    if {$t eq "PROPERTYDEFINITIONS"} {
        # Its body may name the object type MACRO: skip to END PROPERTYDEFINITIONS.
        while {!([take] eq "END" && [peek] eq "PROPERTYDEFINITIONS")} {}
        take
        continue
    }
    if {$t eq "MACRO"} {
        set macro [take]
        incr macros
        set origin {0 0}
        set size {}
        set pins 0
        while 1 {
            set t [take]
            switch -- $t {
                ORIGIN {
                    set origin [list [number "$macro ORIGIN"] [number "$macro ORIGIN"]]
                    expect ";" "$macro ORIGIN"
                }
                SIZE {
                    set sx [number "$macro SIZE"]
                    expect BY "$macro SIZE"
                    set sy [number "$macro SIZE"]
                    expect ";" "$macro SIZE"
                    if {$sx <= 0 || $sy <= 0} { fail "$macro: SIZE $sx BY $sy is empty" }
                    set size [list $sx $sy]
                }
                PIN {
                    set pin [take]
                    incr pins
                    if {$size eq ""} { fail "$macro: PIN $pin comes before SIZE (or SIZE is missing)" }
                    lassign $origin ox oy
                    lassign $size sx sy
                    set xlo [expr {0.0 - $ox}]
                    set ylo [expr {0.0 - $oy}]
                    set xhi [expr {$sx - $ox}]
                    set yhi [expr {$sy - $oy}]
                    set ports 0
                    set use ""
                    while 1 {
                        set t [take]
                        if {$t eq "USE"} { set use [take]; skip_statement; continue }
                        if {$t eq "END"} {
                            set name [take]
                            if {$name ne $pin} { fail "$macro: PIN $pin closed by 'END $name'" }
                            break
                        }
                        if {$t ne "PORT"} { skip_statement; continue }
                        incr ports
                        set rects 0
                        set layer ""
                        while 1 {
                            set t [take]
                            switch -- $t {
                                END { break }
                                LAYER { set layer [take]; skip_statement }
                                RECT {
                                    if {[peek] eq "MASK"} { take; take }
                                    set x1 [number "$macro PIN $pin RECT"]
                                    set y1 [number "$macro PIN $pin RECT"]
                                    set x2 [number "$macro PIN $pin RECT"]
                                    set y2 [number "$macro PIN $pin RECT"]
                                    expect ";" "$macro PIN $pin RECT"
                                    if {$layer eq ""} { fail "$macro: PIN $pin RECT before any LAYER" }
                                    set rx1 [expr {min($x1, $x2)}]; set rx2 [expr {max($x1, $x2)}]
                                    set ry1 [expr {min($y1, $y2)}]; set ry2 [expr {max($y1, $y2)}]
                                    if {$rx2 - $rx1 <= $eps || $ry2 - $ry1 <= $eps} {
                                        fail "$macro: PIN $pin RECT $x1 $y1 $x2 $y2 on $layer is empty"
                                    }
                                    # A row cell's supply rail is centred on its bottom or top
                                    # edge, shared with the flipped row beside it (§3).
                                    set ymid [expr {($ry1 + $ry2) / 2.0}]
                                    set rail [expr {$use in {POWER GROUND} && (abs($ymid - $ylo) <= $eps || abs($ymid - $yhi) <= $eps)}]
                                    if {$rx1 < $xlo - $eps || $rx2 > $xhi + $eps
                                            || (!$rail && ($ry1 < $ylo - $eps || $ry2 > $yhi + $eps))} {
                                        fail "$macro: PIN $pin RECT $x1 $y1 $x2 $y2 on $layer lies outside the cell $xlo $ylo $xhi $yhi (SIZE $sx BY $sy, ORIGIN $ox $oy)"
                                    }
                                    incr rects
                                    incr rects_checked
                                }
                                default { skip_statement }
                            }
                        }
                        if {$rects == 0} { fail "$macro: PIN $pin has a PORT without RECT" }
                    }
                    if {$ports == 0} { fail "$macro: PIN $pin has no PORT" }
                    incr pins_checked
                }
                OBS {
                    # Obstructions are not pins: skip to their END.
                    while {[take] ne "END"} {}
                }
                END {
                    set name [take]
                    if {$name ne $macro} { fail "MACRO $macro closed by 'END $name'" }
                    break
                }
                default { skip_statement }
            }
        }
        if {$size eq ""} { fail "$macro: no SIZE" }
        if {$pins == 0} { fail "$macro: no PIN" }
    }
}
if {$macros == 0} { fail "no MACRO in $path" }
puts "LEF pin check PASS: $path: $macros macro(s), $pins_checked pins, $rects_checked pin rects inside the cell"
exit 0
