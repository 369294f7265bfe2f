# A missing tool or kit stops the flow with a message naming it (README;
# whetstone-div specification, §8: a check that cannot run fails).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

test tools-all-present {the flow's tools are all found here} -body {
    exec bash [file join $::wsd::root flow check_tools.sh] 2>@1
} -result {}

foreach tool {magic netgen ngspice klayout iverilog vvp gnuplot} {
    test tools-missing-$tool "make fails naming $tool when it is not on PATH" -body {
        set path [::wsd::sandbox::path_without $tool]
        set rc [catch {exec env PATH=$path bash [file join $::wsd::root flow check_tools.sh] 2>@1} out]
        list $rc [string match "*missing tool: $tool *" $out]
    } -result {1 1}
}

test tools-missing-python-klayout {make fails when PYTHON_EXE has no klayout module} -body {
    set rc [catch {exec env PYTHON_EXE=/usr/bin/false bash [file join $::wsd::root flow check_tools.sh] 2>@1} out]
    list $rc [string match "*klayout module*" $out]
} -result {1 1}

test tools-missing-kit {make fails when the kit is not under PDK_ROOT, saying what PDK_ROOT must hold} -body {
    set rc [catch {exec env PDK_ROOT=[file join $::wsd::root build nokit] bash [file join $::wsd::root flow check_tools.sh] 2>@1} out]
    list $rc [string match "*missing kit: ihp-sg13g2*set PDK_ROOT to the folder that holds ihp-sg13g2*" $out]
} -result {1 1}

test tools-make-stops {make layout stops before drawing when magic is missing} -body {
    set dir [::wsd::sandbox::copy tools_make]
    set path [::wsd::sandbox::path_without magic]
    set rc [catch {exec env PATH=$path make -C $dir --no-print-directory layout CELL=wsd_scl_latch 2>@1} out]
    list $rc [string match "*missing tool: magic*" $out] [file exists [file join $dir build wsd_scl_latch default layout wsd_scl_latch.mag]]
} -result {1 1 0}

test tools-make-test-checks-first {make test stops on a missing kit before running any test} -body {
    set dir [::wsd::sandbox::copy tools_make_test]
    file copy [file join $::wsd::root tests] [file join $dir tests]
    set rc [catch {exec env PDK_ROOT=[file join $dir nokit] make -C $dir --no-print-directory test 2>@1} out]
    list $rc [string match "*set PDK_ROOT to the folder that holds ihp-sg13g2*" $out] [string match "*passed*" $out]
} -result {1 1 0}

if {![info exists ::wsd::in_runner]} {cleanupTests}
