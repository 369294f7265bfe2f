# Whether a cell has the input-sensitivity step (whetstone-div
# specification, §4: dividers): "yes" when it is of kind scl and
# its stimulus (cells/<cell>/stimulus.tcl) has a `sensitivity` line, "no"
# otherwise. The Makefile asks this to add the step's targets.
#
#   tclsh flow/sim/sensitivity_info.tcl CELL
# Exit 1 naming the fault when the cell or its stimulus cannot be read, 2
# on bad arguments.

source [file join [file dirname [file normalize [info script]]] scl_lib.tcl]
if {$argc != 1} { puts stderr "usage: tclsh flow/sim/sensitivity_info.tcl CELL"; exit 2 }
set cell [lindex $argv 0]
if {[catch {
    if {[::wsd::cell::kind $cell] ne "scl"} {
        set answer no
    } else {
        set answer [expr {[dict size [dict get [::wsd::sim::stimulus $cell] sensitivity]] ? "yes" : "no"}]
    }
} msg]} {
    puts stderr "sensitivity_info: $msg"
    exit 1
}
puts $answer
