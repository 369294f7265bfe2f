# The schematic of a row cell's frame (TAP | CELL | TAP, the row template's
# tap cell on both sides, built by flow/klayout/row_frame.py), for both LVS decks (whetstone-div
# specification, §8.2): the cell's CDL as it is, then the frame's
# subcircuit, which instantiates the cell by position with the ports in the
# description's order. A port swapped on the cell's .SUBCKT line then
# reaches the wrong devices and fails both decks; the tap has no device.
# The layout side is flat, so each deck flattens the cell's subcircuit
# (KLayout's align, netgen's unmatched-cell flattening).
#
#   tclsh flow/row/frame_cdl.tcl CELL CELL.cdl > CELL_frame.cdl

source [file join [file dirname [file normalize [info script]]] .. cell describe.tcl]

proc frame_cdl {cell cdl_path} {
    set f [open $cdl_path r]; set text [read $f]; close $f
    if {![regexp -nocase -line "^\\.SUBCKT\\s+$cell\\s" $text]} {
        error "$cdl_path has no .SUBCKT $cell line"
    }
    set ports [::wsd::cell::ports $cell]
    set s [string trimright $text]\n\n
    append s "* The frame of $cell between two tap cells (flow/row/frame_cdl.tcl).\n"
    append s ".SUBCKT ${cell}_frame [join $ports]\n"
    append s "XCELL [join $ports] $cell\n"
    append s ".ENDS ${cell}_frame\n"
    return $s
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} { puts stderr "usage: tclsh flow/row/frame_cdl.tcl CELL CELL.cdl"; exit 2 }
    if {[catch {frame_cdl {*}$argv} out]} { puts stderr "frame_cdl: $out"; exit 1 }
    puts -nonewline $out
}
