# Test runner of whetstone-div. Each tests/*.test (or each that -file
# matches) runs in a tclsh process of its own, as many side by side as the
# machine has cores (-jobs N to say otherwise), and the run ends with the
# plain line "N passed, N failed, N skipped". Before them, when a selected
# file reads it, the runner makes the run's one full build (`make all` on a
# clean copy, tests/lib/sandbox.tcl) so that every cell is built once and
# every test reads that build. Each file's output is printed whole when it
# ends, with its time; a file that cannot load, or ends without its counts,
# counts as one failure.
# usage: tclsh tests/all.tcl ?-match PATTERN? ?-file GLOB? ?-jobs N?
#        tclsh tests/all.tcl -worker FILE -counts OUT ?-match PATTERN?
#            (one file, for the runner: its counts "passed failed skipped"
#            go to OUT, apart from its output, which may quote other runs)
package require tcltest 2
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::wsd::root tests lib sandbox.tcl]
set glob *.test
set match *
set jobs ""
set worker ""
set counts ""
foreach {opt val} $argv {
    switch -- $opt {
        -file   { set glob $val }
        -match  { set match $val }
        -jobs   { set jobs $val }
        -worker { set worker $val }
        -counts { set counts $val }
        default { puts stderr "all.tcl: unknown option $opt"; exit 2 }
    }
}
cd $::wsd::root

# ---- one file in this process
if {$worker ne ""} {
    if {$counts eq ""} { puts stderr "all.tcl: -worker needs -counts"; exit 2 }
    set ::wsd::in_runner 1
    tcltest::configure -verbose {pass fail error skip} -match $match
    # The file's own globals (f, t0, ...) live beside this runner's: its
    # name is kept in ::wsd::runner.
    namespace eval ::wsd::runner {}
    set ::wsd::runner::file $worker
    if {[catch {uplevel #0 [list source $::wsd::runner::file]} msg]} {
        puts "all.tcl: $::wsd::runner::file failed to load: $msg"
        incr tcltest::numTests(Failed)
        incr tcltest::numTests(Total)
    }
    set c [open $counts w]
    puts $c [list $tcltest::numTests(Passed) $tcltest::numTests(Failed) $tcltest::numTests(Skipped)]
    close $c
    exit 0
}

if {$jobs eq ""} { set jobs [::wsd::sandbox::cores] }
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "all.tcl: -jobs '$jobs' is not a positive count"; exit 2 }
set files [lsort [glob -nocomplain -directory [file join $::wsd::root tests] $glob]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files match $glob"
    puts "0 passed, 1 failed, 0 skipped"
    exit 1
}

# ---- the run's full build, when a selected file reads it
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
# A file that reads it says so in a line of its own:
#   # Reads the run's shared build (tests/lib/sandbox.tcl).
set needs_build 0
foreach f $files {
    if {[regexp -line {^# Reads the run's shared build} [slurp $f]]} { set needs_build 1 }
}
if {$needs_build} {
    puts "==== shared build: make all -j[::wsd::sandbox::cores] on a clean copy (build/tests/signoff); the tests read it"
    flush stdout
    set start [clock seconds]
    # A build that cannot even start (no Makefile, a copy that fails) is
    # kept as a failed one: the files that read it fail, naming it.
    if {[catch {::wsd::sandbox::make_shared_build} shared]} { set shared [list "" 99 "the shared build did not run: $shared"] }
    set result [file join $::wsd::root build tests shared_build.tcl]
    file mkdir [file dirname $result]
    set out [open $result w]; puts -nonewline $out $shared; close $out
    set ::env(WSD_SHARED_BUILD) $result
    puts "==== shared build took [expr {[clock seconds] - $start}] s, make exit [lindex $shared 1]"
    flush stdout
}

# ---- the files, side by side; the longest of the last run first, so that
# no long file starts last (times in build/tests/test_times.tcl, else the
# committed tests/lib/test_times.tcl; a file named in neither goes last)
proc read_times {path} {
    if {![file readable $path]} { return {} }
    set d [join [lsearch -all -inline -not -regexp [split [slurp $path] \n] {^\s*#}] \n]
    if {[catch {dict size $d}]} { return {} }
    return $d
}
set times_file [file join $::wsd::root build tests test_times.tcl]
set last [read_times $times_file]
if {![dict size $last]} { set last [read_times [file join $::wsd::root tests lib test_times.tcl]] }
set queue [lsort -command {apply {{a b} {
    global last
    set ta [expr {[dict exists $last [file tail $a]] ? [dict get $last [file tail $a]] : 0}]
    set tb [expr {[dict exists $last [file tail $b]] ? [dict get $last [file tail $b]] : 0}]
    expr {$ta < $tb ? 1 : ($ta > $tb ? -1 : [string compare $a $b])}
}}} $files]
puts "==== [llength $queue] test files, up to $jobs at once"
flush stdout

array set totals {passed 0 failed 0 skipped 0}
set running 0
set took $last
proc start_next {} {
    global queue running match
    if {![llength $queue]} return
    set f [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set ::countfile($f) [file join $::wsd::root build tests counts [pid] [file tail $f].tcl]
    file mkdir [file dirname $::countfile($f)]
    file delete $::countfile($f)
    set chan [open |[list [info nameofexecutable] [file join $::wsd::root tests all.tcl] -worker $f -counts $::countfile($f) -match $match 2>@1] r]
    fconfigure $chan -blocking 0 -buffering line
    set ::output($chan) ""
    set ::file_of($chan) $f
    set ::began($chan) [clock seconds]
    fileevent $chan readable [list collect $chan]
    incr running
}
proc collect {chan} {
    global running totals took
    append ::output($chan) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} msg]
    set f $::file_of($chan)
    set secs [expr {[clock seconds] - $::began($chan)}]
    dict set took [file tail $f] $secs
    set text $::output($chan)
    puts "==== [file tail $f]"
    puts -nonewline $text
    set c ""
    if {[file readable $::countfile($f)]} { set c [string trim [slurp $::countfile($f)]] }
    if {[regexp {^(\d+) (\d+) (\d+)$} $c -> p n s]} {
        puts "all.tcl: [file tail $f]: $p passed, $n failed, $s skipped"
        incr totals(passed) $p
        incr totals(failed) $n
        incr totals(skipped) $s
    } else {
        puts "all.tcl: [file tail $f] ended without its counts (exit: [expr {$rc ? $msg : 0}]): one failure"
        incr totals(failed)
    }
    puts "==== [file tail $f] took $secs s"
    flush stdout
    incr running -1
    start_next
    if {!$running} { set ::done 1 }
}
for {set i 0} {$i < $jobs} {incr i} { start_next }
vwait ::done
file mkdir [file dirname $times_file]
set out [open $times_file w]; puts -nonewline $out $took; close $out

# A skipped test is never a pass: the runner fails on it too.
puts "$totals(passed) passed, $totals(failed) failed, $totals(skipped) skipped"
exit [expr {($totals(failed) + $totals(skipped)) > 0 || $totals(passed) == 0}]
