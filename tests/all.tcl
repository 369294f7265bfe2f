# Test runner of whetstone-div: sources every tests/*.test in one
# interpreter and ends with the plain line "N passed, N failed".
# usage: tclsh tests/all.tcl ?-match PATTERN? ?-file GLOB?
package require tcltest 2
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join [file dirname [info script]] ..]]
set ::wsd::in_runner 1
set glob *.test
set match *
foreach {opt val} $argv {
    switch -- $opt {
        -file  { set glob $val }
        -match { set match $val }
        default { puts stderr "all.tcl: unknown option $opt"; exit 2 }
    }
}
tcltest::configure -verbose {pass fail error skip} -match $match
cd $::wsd::root
set files [lsort [glob -nocomplain -directory [file join $::wsd::root tests] $glob]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files match $glob"
    puts "0 passed, 1 failed"
    exit 1
}
# The loop's names live in ::wsd::runner: the test files set globals of
# their own (f, t0, ...) that must not change them.
namespace eval ::wsd::runner {}
foreach ::wsd::runner::file $files {
    puts "==== [file tail $::wsd::runner::file]"
    set ::wsd::runner::start [clock seconds]
    if {[catch {source $::wsd::runner::file} msg]} {
        # a test file that cannot even load counts as one failure
        puts "all.tcl: $::wsd::runner::file failed to load: $msg"
        incr tcltest::numTests(Failed)
        incr tcltest::numTests(Total)
    }
    puts "==== [file tail $::wsd::runner::file] took [expr {[clock seconds] - $::wsd::runner::start}] s"
}
set passed  $tcltest::numTests(Passed)
set failed  $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
# A skipped test is never a pass: the runner fails on it too.
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {($failed + $skipped) > 0 || $passed == 0}]
