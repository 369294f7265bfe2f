# flow/lef/lef_on_layout.py: each pin of the committed LEF lies on the
# labelled shape of the same net in the layout (whetstone-div specification,
# §8.5; §9 "a LEF pin moved off its shape"), for every SCL cell.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]

namespace eval ::wsd::leftest {
    variable dir [::wsd::sandbox::copy lef_on_layout]
    variable built {}
    foreach c [::wsd::cell::known scl] { dict set built $c [::wsd::sandbox::make $dir layout CELL=$c] }
    proc gds {cell} { variable dir; file join $dir build $cell default layout $cell.gds }
    # Run the check on LEF text; returns {rc output}.
    proc check {cell lef_text {gds_file ""}} {
        variable dir
        if {$gds_file eq ""} { set gds_file [gds $cell] }
        set f [file join $dir case_$cell.lef]
        set fh [open $f w]; puts -nonewline $fh $lef_text; close $fh
        set rc [catch {exec $::env(PYTHON_EXE) [file join $::wsd::root flow lef lef_on_layout.py] $f $gds_file $cell 2>@1} out]
        list $rc $out
    }
    proc committed {cell} { exec cat [file join $::wsd::root cells $cell $cell.lef] }
    # The first RECT of pin NAME, as text.
    proc rect_of {text name} {
        if {![regexp "PIN $name\\n.*?RECT (\[-0-9. \]+) ;" $text -> r]} { error "no RECT of pin $name" }
        return [string trim $r]
    }
    proc replace_rect {text name new} {
        set old [rect_of $text $name]
        set i [string first "RECT $old ;" $text [string first "PIN $name\n" $text]]
        string replace $text $i [expr {$i + [string length "RECT $old ;"] - 1}] "RECT $new ;"
    }
}

foreach cell [::wsd::cell::known scl] {
    set inputs [::wsd::cell::ports_of_direction $cell input]
    set first [lindex $inputs 0]
    set second [lindex $inputs 1]
    set bias [dict get [::wsd::cell::bias $cell [::wsd::cell::params $cell]] port]

    test lef-layout-built-$cell "the copy's layout of $cell was built for these tests" -body {
        lindex [dict get $::wsd::leftest::built $cell] 0
    } -result 0

    test lef-on-layout-pass-$cell "the committed LEF of $cell lies on the layout's pin shapes" -body {
        lindex [::wsd::leftest::check $cell [::wsd::leftest::committed $cell]] 0
    } -result 0

    test lef-on-layout-moved-$cell "pin $first of $cell moved 0.5 um off its shape fails" -body {
        set t [::wsd::leftest::committed $cell]
        lassign [::wsd::leftest::rect_of $t $first] x0 y0 x1 y1
        set t [::wsd::leftest::replace_rect $t $first [format "%.3f %.3f %.3f %.3f" [expr {$x0 + 0.5}] $y0 [expr {$x1 + 0.5}] $y1]]
        set r [::wsd::leftest::check $cell $t]
        list [lindex $r 0] [string match "*pin $first:*" [lindex $r 1]]
    } -result {1 1}

    test lef-on-layout-other-net-$cell "pin $first of $cell moved onto $second's shape (metal there, wrong net) fails" -body {
        set t [::wsd::leftest::committed $cell]
        set t [::wsd::leftest::replace_rect $t $first [::wsd::leftest::rect_of $t $second]]
        set r [::wsd::leftest::check $cell $t]
        list [lindex $r 0] [string match "*pin $first:*touches no '$first' label*" [lindex $r 1]]
    } -result {1 1}

    test lef-on-layout-pin-missing-$cell "a layout label of $cell with no LEF pin ($bias) fails" -body {
        set t [::wsd::leftest::committed $cell]
        regsub "  PIN $bias\\n.*?  END $bias\\n" $t {} t
        set r [::wsd::leftest::check $cell $t]
        list [lindex $r 0] [string match "*label $bias on * has no LEF pin*" [lindex $r 1]]
    } -result {1 1}

    test lef-on-layout-garbled-$cell "a garbled RECT of $cell fails" -body {
        set t [::wsd::leftest::committed $cell]
        set r [::wsd::leftest::rect_of $t $first]
        lindex [::wsd::leftest::check $cell [string map [list "RECT $r" "RECT x$r"] $t]] 0
    } -result 1

    test lef-on-layout-no-macro-$cell "a LEF without $cell's MACRO fails" -body {
        set r [::wsd::leftest::check $cell "VERSION 5.7 ;\nEND LIBRARY\n"]
        list [lindex $r 0] [string match "*no MACRO $cell*" [lindex $r 1]]
    } -result {1 1}

    test lef-on-layout-no-gds-$cell "a missing GDS fails" -body {
        lindex [::wsd::leftest::check $cell [::wsd::leftest::committed $cell] [file join $::wsd::leftest::dir none.gds]] 0
    } -result 1
}

# OpenROAD, the block flow's reader, takes each committed LEF with the kit's
# tech LEF without a warning and sees each pin's direction and use as the
# description states them.
foreach cell [::wsd::cell::known scl] {
    test lef-openroad-reads-$cell "OpenROAD reads $cell's LEF with no warning, pin directions and uses as described" -body {
        if {[auto_execok openroad] eq ""} { error "openroad not found on PATH" }
        set dir [file join $::wsd::leftest::dir openroad_$cell]
        file mkdir $dir
        set script [file join $dir read.tcl]
        set f [open $script w]
        puts $f "read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]"
        puts $f "read_lef [file join $::wsd::root cells $cell $cell.lef]"
        puts $f "foreach t \[\[\[ord::get_db\] findMaster $cell\] getMTerms\] { puts \"PIN \[\$t getName\] \[\$t getIoType\] \[\$t getSigType\]\" }"
        puts $f "exit"
        close $f
        set out [exec timeout 120 openroad -no_init -exit $script 2>@1]
        set pins {}
        foreach line [split $out \n] {
            if {[regexp {^PIN (\S+) (\S+) (\S+)$} $line -> n d u]} { lappend pins [list $n $d $u] }
        }
        set want [lmap p [::wsd::cell::ports $cell] {
            set i [::wsd::cell::port_info $cell $p]
            list $p [string toupper [dict get $i direction]] [string toupper [dict get $i use]]
        }]
        list [regexp -nocase {\[WARNING} $out] [expr {$pins eq $want ? "as described" : $pins}]
    } -result {0 {as described}}
}

if {![info exists ::wsd::in_runner]} {cleanupTests}
