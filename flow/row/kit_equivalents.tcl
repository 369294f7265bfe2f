# Each row cell's counterpart in the kit's standard-cell library: the cell
# of the same function and drive that the comparison of the whetstone-div
# specification, §3, sets it beside (area here; the benches too), as the
# cell's description states it (`kit_cell NAME ?NOTE?` in cells/<cell>/cell.tcl).
# An empty kit cell means the kit has none (it has no tap cell: its cells
# tie the wells inside). tests/row_lib.test checks that every row cell
# states one and that every kit cell named is a MACRO of the kit's LEF.
#
#   ::wsd::kit::equivalent CELL    the kit cell, "" for none; an error for
#                                  a cell whose description states none
#   ::wsd::kit::note CELL          how the kit cell stands in, "" if as is
#   ::wsd::kit::cells              the row cells
# Needs nothing but Tcl 8.6.

if {[namespace which ::wsd::cell::kit_cell] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. cell describe.tcl]
}
namespace eval ::wsd::kit {}

proc ::wsd::kit::equivalent {cell} { return [dict get [::wsd::cell::kit_cell $cell] name] }
proc ::wsd::kit::note {cell} { return [dict get [::wsd::cell::kit_cell $cell] note] }
proc ::wsd::kit::cells {} {
    return [lsort [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]]]
}
