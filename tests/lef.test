# flow/lef/lef_on_layout.py: each pin of the committed LEF lies on the
# labelled shape of the same net in the layout (whetstone-div specification,
# §8.5; §9 "a LEF pin moved off its shape").
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::leftest {
    variable dir [::wsd::sandbox::copy lef_on_layout]
    variable built [::wsd::sandbox::make $dir layout]
    variable gds [file join $dir build wsd_scl_latch layout wsd_scl_latch.gds]
    variable lef [file join $dir cells wsd_scl_latch wsd_scl_latch.lef]
    # Run the check on LEF text; returns {rc output}.
    proc check {lef_text {gds_file ""}} {
        variable dir
        variable gds
        if {$gds_file eq ""} { set gds_file $gds }
        set f [file join $dir case.lef]
        set fh [open $f w]; puts -nonewline $fh $lef_text; close $fh
        set rc [catch {exec $::env(PYTHON_EXE) [file join $::wsd::root flow lef lef_on_layout.py] $f $gds_file wsd_scl_latch 2>@1} out]
        list $rc $out
    }
    proc committed {} { variable lef; exec cat $lef }
}

test lef-layout-built {the copy's layout was built for these tests} -body {
    lindex $::wsd::leftest::built 0
} -result 0

test lef-on-layout-pass {the committed LEF lies on the layout's pin shapes} -body {
    lindex [::wsd::leftest::check [::wsd::leftest::committed]] 0
} -result 0

test lef-on-layout-moved {pin D moved 0.5 um off its pad fails (the planted fault of tests/cases/faults)} -body {
    set dir $::wsd::leftest::dir
    ::wsd::sandbox::patch $dir [file join $::wsd::root tests cases faults lef_pin_moved.patch]
    set r [::wsd::leftest::check [::wsd::leftest::committed]]
    exec patch -R -p1 -s -d $dir -i [file join $::wsd::root tests cases faults lef_pin_moved.patch]
    list [lindex $r 0] [string match "*pin D:*not all on drawn Metal1*" [lindex $r 1]]
} -result {1 1}

test lef-on-layout-other-net {pin D moved onto DN's pad (metal there, wrong net) fails} -body {
    set t [::wsd::leftest::committed]
    regexp {PIN D\n.*?RECT ([0-9.]+ [0-9.]+ [0-9.]+ [0-9.]+) ;} $t -> drect
    regexp {PIN DN\n.*?RECT ([0-9.]+ [0-9.]+ [0-9.]+ [0-9.]+) ;} $t -> dnrect
    set i [string first "RECT $drect" $t]
    set t [string replace $t $i [expr {$i + [string length "RECT $drect"] - 1}] "RECT $dnrect"]
    set r [::wsd::leftest::check $t]
    list [lindex $r 0] [string match "*pin D:*touches no 'D' label*" [lindex $r 1]]
} -result {1 1}

test lef-on-layout-pin-missing {a layout label with no LEF pin fails} -body {
    set t [::wsd::leftest::committed]
    regsub {  PIN VBIAS\n.*?  END VBIAS\n} $t {} t
    set r [::wsd::leftest::check $t]
    list [lindex $r 0] [string match "*label VBIAS on Metal3 has no LEF pin*" [lindex $r 1]]
} -result {1 1}

test lef-on-layout-garbled {a garbled RECT fails} -body {
    set t [string map {"RECT 0.000 0.000" "RECT 0.000 x0.000"} [::wsd::leftest::committed]]
    lindex [::wsd::leftest::check $t] 0
} -result 1

test lef-on-layout-no-macro {a LEF without the cell's MACRO fails} -body {
    set r [::wsd::leftest::check "VERSION 5.7 ;\nEND LIBRARY\n"]
    list [lindex $r 0] [string match "*no MACRO wsd_scl_latch*" [lindex $r 1]]
} -result {1 1}

test lef-on-layout-no-gds {a missing GDS fails} -body {
    lindex [::wsd::leftest::check [::wsd::leftest::committed] [file join $::wsd::leftest::dir none.gds]] 0
} -result 1

if {![info exists ::wsd::in_runner]} {cleanupTests}
