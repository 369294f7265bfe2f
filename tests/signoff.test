# The README's main job, `make`, on a clean copy of the project: every gate
# of wsd_scl_latch passes (whetstone-div specification, §8), and the table it
# writes carries the same figures as the committed cells/wsd_scl_latch/table.md.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::signoff {
    variable dir [::wsd::sandbox::copy signoff]
    variable result [::wsd::sandbox::make $dir all]
    # The table's figure rows (lines starting with "| <corner> |").
    proc rows {file} {
        set rows {}
        foreach line [split [exec cat $file] \n] {
            if {[regexp {^\| [a-z]+_[0-9p]+V_m?[0-9]+C \|} $line]} { lappend rows $line }
        }
        return $rows
    }
}

test signoff-make-all {make on a clean copy signs wsd_scl_latch off} -body {
    lassign $::wsd::signoff::result rc out
    if {$rc != 0} { puts [join [lrange [split $out \n] end-25 end] \n] }
    set rc
} -result 0

foreach {name pattern} {
    drc          {*DRC gate PASS: wsd_scl_latch,*}
    drc-abut     {*DRC gate PASS: wsd_scl_latch_abut,*}
    lvs-klayout  {*KLayout LVS gate PASS: wsd_scl_latch*}
    lvs-netgen   {*netgen LVS gate PASS: wsd_scl_latch*}
    sim          {*check_latch: * checks, 0 failed*}
    lef          {*LEF compare PASS:*}
    lef-layout   {*LEF-on-layout PASS: wsd_scl_latch*}
    xor          {*originality gate PASS: wsd_scl_latch*}
} {
    test signoff-gate-$name "make's output shows the $name gate's own pass line" -body {
        string match $pattern [lindex $::wsd::signoff::result 1]
    } -result 1
}

test signoff-table-equals-committed {the regenerated table's figures equal the committed table's} -body {
    set new [::wsd::signoff::rows [file join $::wsd::signoff::dir cells wsd_scl_latch table.md]]
    set old [::wsd::signoff::rows [file join $::wsd::root cells wsd_scl_latch table.md]]
    list [llength $old] [expr {$new eq $old}]
} -result {2 1}

if {![info exists ::wsd::in_runner]} {cleanupTests}
