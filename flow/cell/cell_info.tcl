# What the Makefile and the shell steps need to know of a cell, from its
# description (flow/cell/describe.tcl).
#
#   tclsh flow/cell/cell_info.tcl known [KIND]     cells (of one kind), sorted
#   tclsh flow/cell/cell_info.tcl sizing CELL PARAMS
#        the run folder's sizing id ("default" or the changed keys); fails,
#        naming the valid keys and ranges, on a bad parameter
#   tclsh flow/cell/cell_info.tcl params CELL PARAMS   the full canonical key value list
#   tclsh flow/cell/cell_info.tcl sources CELL     description and generator files
#        of the cell and of every sub-cell (what its layout is drawn from)
#   tclsh flow/cell/cell_info.tcl models CELL      Verilog model files of the cell
#   tclsh flow/cell/cell_info.tcl ports CELL       ports in order
#   tclsh flow/cell/cell_info.tcl range_ends       "CELL KEY VALUE" for each end of
#        every stated parameter range
#   tclsh flow/cell/cell_info.tcl kind CELL
#   tclsh flow/cell/cell_info.tcl devices CELL     how many devices its schematic holds
#   tclsh flow/cell/cell_info.tcl help             cells with their kind and parameters
# Exit 1 with a message on stderr on an unknown cell or a bad parameter.

source [file join [file dirname [file normalize [info script]]] describe.tcl]

proc usage {} {
    puts stderr "usage: tclsh flow/cell/cell_info.tcl known|sizing|params|sources|models|ports|range_ends|kind|devices|help ..."
    exit 2
}

if {$argc < 1} usage
set rest [lrange $argv 1 end]
set rc [catch {
    switch -- [lindex $argv 0] {
        known { join [::wsd::cell::known {*}$rest] " " }
        sizing {
            lassign $rest cell over
            ::wsd::cell::sizing_id $cell [::wsd::cell::params $cell $over]
        }
        params {
            lassign $rest cell over
            ::wsd::cell::params $cell $over
        }
        sources {
            set cell [lindex $rest 0]
            set out {}
            foreach c [concat [::wsd::cell::subcells $cell] [list $cell]] {
                foreach f {cell.tcl layout.tcl} {
                    set p [file join [::wsd::cell::folder $c] $f]
                    if {[file exists $p]} { lappend out $p }
                }
            }
            join $out " "
        }
        models {
            set cell [lindex $rest 0]
            ::wsd::cell::read $cell
            file join [::wsd::cell::folder $cell] $cell.v
        }
        ports { join [::wsd::cell::ports [lindex $rest 0]] " " }
        range_ends {
            # One line "CELL KEY VALUE" per end of every stated range of
            # every cell with parameters (whetstone-div specification, §4,
            # version 3: every stated range drawable).
            set out {}
            foreach c [::wsd::cell::known] {
                dict for {k s} [dict get [::wsd::cell::read $c] params] {
                    foreach e {min max} { lappend out "$c $k [dict get $s $e]" }
                }
            }
            join $out \n
        }
        kind { ::wsd::cell::kind [lindex $rest 0] }
        devices {
            set cell [lindex $rest 0]
            llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]]
        }
        help {
            set out {}
            foreach c [::wsd::cell::known] {
                lappend out "  $c ([::wsd::cell::kind $c]): ports [join [::wsd::cell::ports $c]]"
                lappend out "      parameters: [::wsd::cell::param_help $c]"
            }
            join $out \n
        }
        default usage
    }
} out]
if {$rc} {
    puts stderr "cell_info: $out"
    exit 1
}
puts $out
