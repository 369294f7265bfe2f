# Every stated parameter range drawable (whetstone-div specification, §4,
# version 3: "the generator draws each range end and the result passes DRC
# and both LVS"), and the case c-ranges (tests/fixtures/c-ranges): four
# range ends of the SCL cells that did not draw or did not pass.
#   - lib/range_ends.md, the report of bash flow/sweep/range_ends.sh over
#     every end, must list exactly the ends the descriptions state now, each
#     passing (a changed range without a rerun fails here);
#   - the case's four points are out of the stated ranges now, and make
#     refuses each, naming the valid range;
#   - the four ends this issue moved draw and pass DRC and both LVS in a
#     sandbox copy (the other 28 ends: the report; all 32 take some 8
#     minutes of one core, more than CI's time allows);
#   - with the old ranges back (the planted patch
#     tests/cases/ranges/widen_ranges.patch on a sandbox copy) the four
#     points fail as the case found, the latch's now at its generator,
#     which refuses fingers too narrow for a contact instead of drawing
#     another circuit;
#   - the description command param_range refuses what it cannot narrow.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
set ::env(PDK) ihp-sg13g2

namespace eval ::wsd::ranges {
    variable tclsh [info nameofexecutable]
    variable report [file join $::wsd::root lib range_ends.md]
    # The case's points and the ends that replaced them.
    variable case_points {{wsd_scl_div2 pair_w 1.0} {wsd_scl_div2 clk_w 1.0} {wsd_scl_latch clk_w 1.0} {wsd_scl_div2 rl_w 2.0}}
    variable new_ends {{wsd_scl_div2 pair_w 2.8} {wsd_scl_div2 clk_w 1.3} {wsd_scl_latch clk_w 1.2} {wsd_scl_div2 rl_w 1.97}}
    proc read_file {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
    proc info_of {root args} {
        variable tclsh
        set rc [catch {exec $tclsh [file join $root flow cell cell_info.tcl] {*}$args 2>@1} out]
        return [list $rc $out]
    }
}

namespace eval ::wsd::ranges {

test ranges-report-current {lib/range_ends.md lists exactly the range ends the descriptions state, each passing, with its dated command} -body {
    variable report
    set text [read_file $report]
    set rows {}
    set verdicts {}
    foreach line [split $text \n] {
        if {[regexp {^\| (wsd_\S+) \| (\S+) \| (\S+) \| (.*) \|$} $line -> c k v verdict]} {
            lappend rows [list $c $k $v]
            lappend verdicts $verdict
        }
    }
    lassign [info_of $::wsd::root range_ends] rc ends
    set want [lsort [split $ends \n]]
    list $rc [expr {[lsort [lmap r $rows {join $r " "}]] eq $want}] [llength $rows] [lsort -unique $verdicts] \
        [regexp {\nCommand: `bash flow/sweep/range_ends.sh lib/range_ends.md \d+`, run \d{4}-\d\d-\d\d \(UTC\)\.} $text]
} -result {0 1 32 pass 1}

test ranges-report-stale-fails {a report that misses one end, or one of another value, is told apart from the descriptions' ends} -body {
    variable report
    lassign [info_of $::wsd::root range_ends] rc ends
    set want [lsort [split $ends \n]]
    set rows {}
    foreach line [split [read_file $report] \n] {
        if {[regexp {^\| (wsd_\S+) \| (\S+) \| (\S+) \|} $line -> c k v]} { lappend rows "$c $k $v" }
    }
    set fewer [lrange [lsort $rows] 1 end]
    set other [lreplace [lsort $rows] 0 0 "wsd_scl_div2 clk_w 1.2"]
    list [expr {[lsort $fewer] eq $want}] [expr {[lsort $other] eq $want}]
} -result {0 0}

test ranges-case-points-refused {the case's four points lie outside the stated ranges: make refuses each, naming the range} -body {
    variable case_points
    set res {}
    foreach p $case_points {
        lassign $p c k v
        lassign [::wsd::sandbox::make $::wsd::root layout CELL=$c "CELL_PARAMS=$k $v"] rc out
        lappend res [expr {$rc != 0}] [regexp "parameter $k $v is out of its range" $out]
    }
    set res
} -result {1 1 1 1 1 1 1 1}

test ranges-new-ends-pass {the four ends this issue moved draw and pass DRC and both LVS decks (a sandbox copy, one make each)} -body {
    variable new_ends
    set b [::wsd::sandbox::copy ranges/new_ends]
    variable new_box $b
    set res {}
    foreach p $new_ends {
        lassign $p c k v
        lassign [::wsd::sandbox::make $b drc lvs CELL=$c "CELL_PARAMS=$k $v"] rc out
        lappend res $rc
    }
    set res
} -result {0 0 0 0}

test ranges-old-ranges-fail {deliberate test bug (tests/cases/ranges/widen_ranges.patch, on a sandbox copy): with the old ranges the case's four points fail: the divider at pair_w 1.0 is not drawn, clock fingers of 0.25 um are refused by the generator (divider and latch), the divider at rl_w 2.0 fails the kit's DRC on EXTB.b; and the divider's clk_w just below its new end (1.2 um) is not drawn} -body {
    set b [::wsd::sandbox::copy ranges/old_ranges]
    variable old_box $b
    ::wsd::sandbox::patch $b [file join $::wsd::root tests cases ranges widen_ranges.patch]
    set res {}
    foreach {c k v target text} {
        wsd_scl_div2 pair_w 1.0 layout "no place where a via reaches the latch's Q"
        wsd_scl_div2 clk_w 1.0 layout "finger width 0.250 um is below one contact and its Activ enclosure"
        wsd_scl_div2 clk_w 1.2 layout "the Metal2 column of CKN from a clock pad hits the latch"
        wsd_scl_latch clk_w 1.0 layout "finger width 0.250 um is below one contact and its Activ enclosure"
        wsd_scl_div2 rl_w 2.0 drc "EXTB.b"} {
        lassign [::wsd::sandbox::make $b $target CELL=$c "CELL_PARAMS=$k $v"] rc out
        set sz [lindex [info_of $b sizing $c "$k $v"] 1]
        set summary [file join $b build $c $sz drc drc_summary.txt]
        set all $out
        if {[file exists $summary]} { append all [read_file $summary] }
        lappend res [expr {$rc != 0}] [expr {[string first $text $all] >= 0}]
    }
    set res
} -result {1 1 1 1 1 1 1 1 1 1}

test ranges-script-runs {flow/sweep/range_ends.sh on a list of ends: two drawn ends pass and the report holds their rows and its command; an end that is not drawn fails it (exit 1), naming why; an empty list fails} -body {
    variable new_box
    variable old_box
    set d [file join $::wsd::root build tests ranges script]
    file delete -force $d
    file mkdir $d
    set res {}
    foreach {name box ends} [list good $new_box "wsd_scl_div2 clk_w 1.3\nwsd_scl_latch clk_w 1.2\n" \
            bad $old_box "wsd_scl_div2 pair_w 1.0\n" empty $new_box ""] {
        set f [open [file join $d $name.txt] w]; puts -nonewline $f $ends; close $f
        set rep [file join $d $name.md]
        set rc [catch {exec bash [file join $box flow sweep range_ends.sh] $rep 2 [file join $d $name.txt] 2>@1} out]
        lappend res $name [expr {$rc ? [lindex $::errorCode 2] : 0}]
        if {[file exists $rep]} {
            set t [read_file $rep]
            lappend res [regexp -all -line {^\| wsd_\S+ \| \S+ \| \S+ \| pass \|$} $t] \
                [regexp -all -line {^\| wsd_\S+ \| \S+ \| \S+ \| FAIL: .*no place where a via reaches.* \|$} $t] \
                [regexp {Command: `bash flow/sweep/range_ends.sh \S+ 2 \S+`, run} $t]
        } else {
            lappend res [string match "*no range end to draw*" $out]
        }
    }
    set res
} -result {good 0 2 0 1 bad 1 0 1 1 empty 1 1}

test ranges-param-range-refused {param_range refuses a parameter not stated or inherited before it, a range wider than the inherited one, a default outside it and a value not a number} -body {
    set res {}
    foreach {line text} {
        {param_range nokit_w 1.0 2.0 "x"} "no such parameter"
        {param_range pair_w 0.5 24.0 "x"} "does not narrow"
        {param_range pair_w 11.0 24.0 "x"} "the default 10.0 lies outside"
        {param_range pair_w abc 24.0 "x"} "is not a number"} {
        set b [::wsd::sandbox::copy ranges/dsl]
        set d [file join $b cells wsd_scl_div2 cell.tcl]
        set t [read_file $d]
        set f [open $d w]; puts -nonewline $f [string map [list "params_of wsd_scl_latch\n" "params_of wsd_scl_latch\n$line\n"] $t]; close $f
        lassign [info_of $b help] rc out
        lappend res $rc [expr {[string first $text $out] >= 0}]
    }
    set res
} -result {1 1 1 1 1 1 1 1}

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
