# Text transformations that plant the view faults of tests/faults.test
# (whetstone-div specification, §9) in a copy of a cell's generated
# schematic (CDL) or committed LEF. Each proc takes the text of the copy and
# returns {damaged_text what_was what_is}; none reads or writes a file of the
# product. Each target is chosen by a fixed rule (the first line, pin or
# RECT of its kind), never by a random draw; a proc that cannot find its
# target raises an error naming it.
namespace eval ::wsd::faults {}

proc ::wsd::faults::slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}
proc ::wsd::faults::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# ---- CDL (the schematic write_cdl.tcl writes: one device per line)

# The first device line of CLASS: "mos" (an M element) or "rppd" (an R
# element whose model is rppd), its parameter KEY (case-insensitive: W, l)
# multiplied by FACTOR. The value keeps its unit suffix (4u -> 4.05u). In
# the schematic a MOS W is the total over its fingers (W=4u ng=2), which is
# what netgen compares once it has merged the extracted fingers.
proc ::wsd::faults::cdl_scale {text class key factor} {
    set lines [split $text \n]
    set i 0
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $tokens 0] 0]]
        set hit [expr {$class eq "mos" ? $first eq "m"
                       : ($first eq "r" && [string tolower [lindex $tokens 4]] eq "rppd")}]
        if {$hit} break
        incr i
    }
    if {$i >= [llength $lines]} { error "cdl_scale: no $class device line in the schematic" }
    set new {}
    set done 0
    foreach tok [regexp -all -inline {\S+} [lindex $lines $i]] {
        if {!$done && [regexp {^([^=]+)=([-+0-9.eE]+)([a-zA-Z]*)$} $tok -> k v unit]
                && [string equal -nocase $k $key]} {
            set tok "$k=[format %.6g [expr {$v * $factor}]]$unit"
            set done 1
        }
        lappend new $tok
    }
    if {!$done} { error "cdl_scale: no numeric $key= on the first $class line: [lindex $lines $i]" }
    set old [lindex $lines $i]
    lset lines $i [join $new]
    return [list [join $lines \n] $old [lindex $lines $i]]
}

# Ports A and B swapped on the .SUBCKT line of CELL (the top cell).
proc ::wsd::faults::cdl_swap_ports {text cell a b} {
    set lines [split $text \n]
    set i 0
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $tokens 0] .subckt] && [lindex $tokens 1] eq $cell} break
        incr i
    }
    if {$i >= [llength $lines]} { error "cdl_swap_ports: no .SUBCKT $cell line in the schematic" }
    set tokens [regexp -all -inline {\S+} [lindex $lines $i]]
    set ia [lsearch -exact [lrange $tokens 2 end] $a]
    set ib [lsearch -exact [lrange $tokens 2 end] $b]
    if {$ia < 0 || $ib < 0} { error "cdl_swap_ports: .SUBCKT $cell lacks port $a or $b: [lindex $lines $i]" }
    lset tokens [expr {$ia + 2}] $b
    lset tokens [expr {$ib + 2}] $a
    set old [lindex $lines $i]
    lset lines $i [join $tokens]
    return [list [join $lines \n] $old [lindex $lines $i]]
}

# ---- LEF

# The first RECT of PIN PIN in MACRO MACRO moved by DX um in x.
proc ::wsd::faults::lef_move_rect {text macro pin dx} {
    if {![regexp -indices "\\mMACRO\\s+$macro\\s" $text m]} { error "lef_move_rect: no MACRO $macro" }
    set from [lindex $m 0]
    if {![regexp -indices -start $from "\\n\\s*PIN\\s+$pin\\s*\\n" $text p]} { error "lef_move_rect: no PIN $pin in MACRO $macro" }
    if {![regexp -indices -start [lindex $p 1] "\\n\\s*END\\s+$pin\\s*\\n" $text e]} { error "lef_move_rect: PIN $pin has no END" }
    set re {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;}
    if {![regexp -indices -start [lindex $p 1] $re $text r] || [lindex $r 0] > [lindex $e 0]} {
        error "lef_move_rect: PIN $pin has no RECT"
    }
    set old [string range $text {*}$r]
    regexp $re $old -> x0 y0 x1 y1
    set new [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    return [list [string replace $text {*}$r $new] $old $new]
}

# The first RECT of PIN PIN in MACRO MACRO moved by DX um in x and DY um in
# y (tests/row_faults.test: a pin without a signal pin to move, the power
# rail's, is moved off its rail in y).
proc ::wsd::faults::lef_move_rect_xy {text macro pin dx dy} {
    if {![regexp -indices "\\mMACRO\\s+$macro\\s" $text m]} { error "lef_move_rect_xy: no MACRO $macro" }
    if {![regexp -indices -start [lindex $m 0] "\\n\\s*PIN\\s+$pin\\s*\\n" $text p]} { error "lef_move_rect_xy: no PIN $pin in MACRO $macro" }
    if {![regexp -indices -start [lindex $p 1] "\\n\\s*END\\s+$pin\\s*\\n" $text e]} { error "lef_move_rect_xy: PIN $pin has no END" }
    set re {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;}
    if {![regexp -indices -start [lindex $p 1] $re $text r] || [lindex $r 0] > [lindex $e 0]} {
        error "lef_move_rect_xy: PIN $pin has no RECT"
    }
    set old [string range $text {*}$r]
    regexp $re $old -> x0 y0 x1 y1
    set new [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    return [list [string replace $text {*}$r $new] $old $new]
}
