# The test runner, tests/all.tcl, on a scratch project of its own
# (build/tests/runner): each file in its own process, several at once; the
# counts summed into the closing line; a file that fails to load or ends
# without its counts (exits midway) counted as one failure; a skipped test
# fails the run; the shared build made first when a file reads it, and a
# build that fails fails the files that read it; bad options refused.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}

namespace eval ::wsd::runnertest {
    variable scratch [file join $::wsd::root build tests runner]
    file delete -force $scratch
    # A scratch project holding the runner, its library and FILES {name text}.
    proc project {name files} {
        variable scratch
        set root [file join $scratch $name]
        file mkdir [file join $root tests lib]
        file copy [file join $::wsd::root tests all.tcl] [file join $root tests all.tcl]
        file copy [file join $::wsd::root tests lib sandbox.tcl] [file join $root tests lib sandbox.tcl]
        foreach {f text} $files {
            set c [open [file join $root tests $f] w]
            puts $c "package require tcltest 2\nnamespace import -force ::tcltest::*\n$text"
            close $c
        }
        return $root
    }
    proc run {root args} {
        set rc [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args 2>@1} out]
        if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}] }
        regsub {\nchild process exited abnormally$} $out "" out
        list $rc $out
    }
    variable files {
        pass.test {test p1 {} -body {expr 1} -result 1
                   test p2 {} -body {expr 2} -result 2}
        fail.test {test f1 {} -body {expr 1} -result 1
                   test f2 {} -body {expr 1} -result 2}
        load.test {error "boom at load"}
        crash.test {test c1 {} -body {expr 1} -result 1
                    exit 3}
    }
}

test runner-counts "four files, two at once: the passes and failures summed, a file that fails to load and one that exits midway (its passes lost) each one failure, exit 1" -body {
    set root [::wsd::runnertest::project mixed $::wsd::runnertest::files]
    lassign [::wsd::runnertest::run $root -jobs 2] rc out
    list $rc [lindex [split [string trim $out] \n] end] [regexp {load.test failed to load: boom at load} $out] \
        [regexp {crash.test ended without its counts} $out] [regexp -all {==== \S+\.test took \d+ s} $out] \
        [string match "*4 test files, up to 2 at once*" $out]
} -result {1 {3 passed, 3 failed, 0 skipped} 1 1 4 1}

test runner-all-pass "files that all pass: exit 0 and the closing line" -body {
    set root [::wsd::runnertest::project passing [list pass.test [dict get $::wsd::runnertest::files pass.test]]]
    lassign [::wsd::runnertest::run $root] rc out
    list $rc [lindex [split [string trim $out] \n] end]
} -result {0 {2 passed, 0 failed, 0 skipped}}

test runner-skip-fails "a skipped test fails the run" -body {
    set root [::wsd::runnertest::project skipping {skip.test {test s1 {} -constraints nokitConstraint -body {expr 1} -result 1
        test s2 {} -body {expr 1} -result 1}}]
    lassign [::wsd::runnertest::run $root] rc out
    list $rc [lindex [split [string trim $out] \n] end]
} -result {1 {1 passed, 0 failed, 1 skipped}}

test runner-match "-match runs the matching tests only" -body {
    set root [::wsd::runnertest::project matching [list fail.test [dict get $::wsd::runnertest::files fail.test]]]
    lassign [::wsd::runnertest::run $root -match f1] rc out
    list $rc [lindex [split [string trim $out] \n] end]
} -result {1 {1 passed, 0 failed, 1 skipped}}

test runner-shared-build-fails "a file that reads the shared build: the runner makes it first; where it cannot (no Makefile) the file fails, naming it" -body {
    set marker "[string index {#} 0] Reads the run's shared build (tests/lib/sandbox.tcl)."
    set root [::wsd::runnertest::project building [list built.test "$marker\nsource \[file join \$::wsd::root tests lib sandbox.tcl\]
test b1 {} -body {::wsd::sandbox::copy_built x} -result {}"]]
    lassign [::wsd::runnertest::run $root] rc out
    list $rc [string match "*==== shared build took * s, make exit 99*" $out] [string match "*the shared build (make all in *) exited 99*" $out] \
        [lindex [split [string trim $out] \n] end]
} -result {1 1 1 {0 passed, 1 failed, 0 skipped}}

test runner-standalone-build "a test file run on its own makes the shared build itself, once, and the processes it starts read that one (WSD_SHARED_BUILD) instead of making another" -body {
    set root [::wsd::runnertest::project standalone {}]
    foreach d {cells config flow lib} { file mkdir [file join $root $d] }
    set f [open [file join $root Makefile] w]; puts $f "all:\n\t@echo made >> \$(CURDIR)/../../made.txt"; close $f
    set script [file join $root alone.tcl]
    set f [open $script w]
    puts $f [list namespace eval ::wsd [list set root $root]]
    puts $f {source [file join $::wsd::root tests lib sandbox.tcl]
set copy [::wsd::sandbox::copy_built one]
set child [exec [info nameofexecutable] << "namespace eval ::wsd {set root $::wsd::root}; source [file join $::wsd::root tests lib sandbox.tcl]; puts \[::wsd::sandbox::copy_built two\]"]
puts "[lindex [::wsd::sandbox::built] 1] [file exists $copy] [file exists $child]"}
    close $f
    set env_saved [array get ::env WSD_SHARED_BUILD]
    unset -nocomplain ::env(WSD_SHARED_BUILD)
    set rc [catch {exec [info nameofexecutable] $script 2>@1} out]
    array set ::env $env_saved
    set made [file join $root build made.txt]
    list $rc $out [expr {[file exists $made] ? [llength [split [string trim [exec cat $made]] \n]] : 0}]
} -result {0 {0 1 1} 1}

test runner-shared-build-result-unread "a shared build result the runner names (WSD_SHARED_BUILD) that is missing or garbled fails the test that reads it, named" -body {
    set root [::wsd::runnertest::project result {}]
    set script [file join $root read.tcl]
    set f [open $script w]
    puts $f [list namespace eval ::wsd [list set root $root]]
    puts $f {source [file join $::wsd::root tests lib sandbox.tcl]
if {[catch {::wsd::sandbox::copy_built x} m]} { puts $m; exit 1 }}
    close $f
    set garbled [file join $root garbled.tcl]
    set f [open $garbled w]; puts $f "one \{two"; close $f
    set res {}
    foreach {name path text} [list missing [file join $root none.tcl] "*shared build result * cannot be read*" garbled $garbled "*shared build result * is garbled*"] {
        set rc [catch {exec env WSD_SHARED_BUILD=$path [info nameofexecutable] $script 2>@1} out]
        lappend res $name $rc [string match $text $out]
    }
    set res
} -result {missing 1 1 garbled 1 1}

test runner-order "one at a time, the longest file of tests/lib/test_times.tcl runs first, one it does not name last; the run's own times then lead" -body {
    set root [::wsd::runnertest::project ordering {a.test {test a1 {} -body {expr 1} -result 1}
        b.test {test b1 {} -body {expr 1} -result 1} c.test {test c1 {} -body {expr 1} -result 1}}]
    set f [open [file join $root tests lib test_times.tcl] w]; puts $f "# seconds\nb.test 10\na.test 1"; close $f
    lassign [::wsd::runnertest::run $root -jobs 1] rc out
    set first [regexp -all -inline {==== ([abc]).test took} $out]
    set f [open [file join $root build tests test_times.tcl] w]; puts $f "c.test 50 a.test 2 b.test 1"; close $f
    lassign [::wsd::runnertest::run $root -jobs 1] rc2 out2
    list $rc [lmap {- x} $first {set x}] $rc2 [lmap {- x} [regexp -all -inline {==== ([abc]).test took} $out2] {set x}]
} -result {0 {b a c} 0 {c a b}}

test runner-bad-options "an unknown option, a -jobs that is not a positive count or a -worker without -counts exits 2; no matching file exits 1" -body {
    set root [::wsd::runnertest::project options [list pass.test [dict get $::wsd::runnertest::files pass.test]]]
    set res {}
    foreach a [list {-nokit 1} {-jobs 0} {-jobs two} [list -worker [file join $root tests pass.test]]] {
        lappend res [lindex [::wsd::runnertest::run $root {*}$a] 0]
    }
    lassign [::wsd::runnertest::run $root -file none*.test] rc out
    lappend res $rc [string match "*no test files match none*.test*" $out]
} -result {2 2 2 2 1 1}

if {![info exists ::wsd::in_runner]} {cleanupTests}
