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

# ---- the case c-range-grid (tests/fixtures/c-range-grid): values on the
# old 0.01 um step of a four-finger width, which four fingers on the kit's
# 0.005 um grid cannot draw (1.21 um came out as 1.22 um and failed the
# kit's LVS). The steps of those widths are 0.02 um now and the description
# reader refuses any step, end or value that leaves the grid.
namespace eval ::wsd::ranges {
    # The case's rows: {cell params} of the points that must be refused.
    proc grid_case_points {} {
        set out {}
        foreach line [split [read_file [file join $::wsd::root tests fixtures c-range-grid README.md]] \n] {
            if {[regexp {^\| (wsd_\S+) \| ([a-z_]+ [0-9.]+) \| .* \| refused} $line -> c p]} { lappend out [list $c $p] }
        }
        return $out
    }
}

test ranges-grid-case-refused {every point of the case c-range-grid (four-finger widths off the 0.02 um step) is refused by make before anything is drawn, naming the step and the two nearest drawable values} -body {
    set res {}
    set points [grid_case_points]
    foreach p $points {
        lassign $p c params
        lassign $params k v
        lassign [::wsd::sandbox::make $::wsd::root layout drc lvs-klayout CELL=$c "CELL_PARAMS=$params"] rc out
        set step 0.02
        set below [format %g [expr {floor($v / $step) * $step}]]
        set above [format %g [expr {ceil($v / $step) * $step}]]
        set named [regexp "parameter $k $v is not a multiple of its step $step um; the nearest valid values are \\S*$below\\S* and \\S*$above" $out]
        set drawn [file exists [file join $::wsd::root build $c $k-$v]]
        if {!($rc && $named && !$drawn)} { lappend res "$c $params: rc $rc named $named drawn $drawn: [string range $out 0 300]" }
    }
    list [llength $points] $res
} -result {7 {}}

test ranges-grid-controls-accepted {the case's controls and the values one step from each refused point are accepted (sizing named after them)} -body {
    set res {}
    foreach {c params} {wsd_scl_latch {clk_w 25.02} wsd_scl_latch {tail_w 60.02} wsd_scl_latch {pair_w 10.01}
            wsd_scl_div2 {clk_w 1.5} wsd_scl_div2 {clk_w 2.2} wsd_scl_latch {clk_w 1.22} wsd_scl_latch {clk_w 1.24}
            wsd_scl_latch {clk_w 1.32} wsd_scl_div2 {clk_w 1.32} wsd_scl_div2 {tail_w 60.02}} {
        lassign [info_of $::wsd::root sizing $c $params] rc out
        if {$rc || $out ne [join $params -]} { lappend res "$c $params: $out" }
    }
    set res
} -result {}

test ranges-grid-every-value {every value on every stated step in every stated range, one parameter at a time, draws every finger, gate and resistor on the kit's grid (each cell with parameters, all values)} -body {
    source [file join $::wsd::root flow cell describe.tcl]
    set res {}
    set n 0
    foreach cell [::wsd::cell::known] {
        set spec [dict get [::wsd::cell::read $cell] params]
        set defaults [dict create]
        dict for {k s} $spec { dict set defaults $k [dict get $s default] }
        dict for {k s} $spec {
            set step [dict get $s step]
            set lo [expr {int(ceil([dict get $s min] / $step - 1e-9))}]
            set hi [expr {int(floor([dict get $s max] / $step + 1e-9))}]
            for {set i $lo} {$i <= $hi} {incr i} {
                set p $defaults
                dict set p $k [expr {$i * $step}]
                incr n
                set off [::wsd::cell::off_grid $cell $p]
                if {[llength $off]} { lappend res "$cell $k [expr {$i * $step}]: $off" }
            }
        }
    }
    list [expr {$n > 30000}] [lrange $res 0 4]
} -result {1 {}}

test ranges-grid-all-ends {each cell at all range ends low and all high at once draws on the grid} -body {
    set res {}
    foreach cell [::wsd::cell::known scl] {
        foreach end {min max} {
            set p {}
            dict for {k s} [dict get [::wsd::cell::read $cell] params] { lappend p $k [dict get $s $end] }
            lassign [info_of $::wsd::root sizing $cell $p] rc out
            lappend res $rc
        }
    }
    set res
} -result {0 0 0 0}

test ranges-grid-description-refused {a description whose step, range end or default leaves the grid is refused when it is read, naming the parameter, the value and the device (each branch of check_steps)} -body {
    set res {}
    foreach {from to text} {
        {param clk_w   25.0  1.2  32.0 0.02 um} {param clk_w   25.0  1.2  32.0 0.01 um} "parameter clk_w at 25.01 (one step from its default, step 0.01 um) draws MMC1 W/ng (ng 4) = 6.2525 um"
        {param tail_w  60.0 2.0  120.0 0.02 um} {param tail_w  60.0 2.0  120.0 0.01 um} "parameter tail_w at 60.01 (one step from its default, step 0.01 um) draws MMT W/ng (ng 4) = 15.0025 um"
        {param clk_w   25.0  1.2  32.0 0.02 um} {param clk_w   25.0  1.21  32.0 0.01 um} "parameter clk_w at 1.21 (its range's low end"
        {param clk_w   25.0  1.2  32.0 0.02 um} {param clk_w   25.0  1.2  32.01 0.01 um} "parameter clk_w at 32.01 (its range's high end"
        {param clk_w   25.0  1.2  32.0 0.02 um} {param clk_w   25.01  1.2  32.0 0.02 um} "at its defaults it draws MMC1 W/ng (ng 4) = 6.2525 um"
        {param tail_l  0.5  0.13 2.0  0.01 um} {param tail_l  0.5  0.13 2.0  0.001 um} "parameter tail_l at 0.501 (one step from its default, step 0.001 um) draws MMT L = 0.501 um"
        {param rl_w    0.5  0.5  2.0  0.01 um} {param rl_w    0.5  0.5  2.0  0.002 um} "parameter rl_w at 0.502 (one step from its default, step 0.002 um) draws RRL1 w = 0.502 um"
        {param clk_w   25.0  1.2  32.0 0.02 um} {param clk_w   31.98  1.2  31.98 0.01 um} "parameter clk_w at 31.97 (one step from its default"} {
        set b [::wsd::sandbox::copy ranges/grid_dsl]
        set d [file join $b cells wsd_scl_latch cell.tcl]
        set t [read_file $d]
        if {[string first $from $t] < 0} { lappend res "not found: $from"; continue }
        set f [open $d w]; puts -nonewline $f [string map [list $from $to] $t]; close $f
        lassign [info_of $b sizing wsd_scl_latch {}] rc out
        lappend res $rc [expr {[string first $text $out] >= 0}]
    }
    set res
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test ranges-grid-value-refused {a value that the steps allow but whose device still leaves the grid (a size not linear in the parameter, in a sandbox description) is refused, naming the device} -body {
    set b [::wsd::sandbox::copy ranges/grid_value]
    set d [file join $b cells wsd_scl_latch cell.tcl]
    set t [read_file $d]
    set from {{W $clk_w L 0.13 ng 4}}
    set to {{W {$clk_w + ($clk_w == 30.0 ? 0.01 : 0.0)} L 0.13 ng 4}}
    set f [open $d w]; puts -nonewline $f [string map [list $from $to] $t]; close $f
    lassign [info_of $b sizing wsd_scl_latch {clk_w 30.0}] rc out
    lassign [info_of $b sizing wsd_scl_latch {clk_w 30.02}] rc2 out2
    list $rc [string match "*parameters 'clk_w 30.0' draw MMC1 W/ng (ng 4) = 7.5025 um; MMC2 W/ng (ng 4) = 7.5025 um, off the kit's 0.005 um grid: not drawable*" $out] $rc2 $out2
} -result {1 1 0 clk_w-30.02}

test ranges-grid-generator-refuses {deliberate test bug (tests/cases/ranges/grid_check_removed.patch, on a sandbox copy): with the reader's grid checks off and the old 0.01 um step, clk_w 1.21 reaches the generator, which refuses a finger off the grid instead of drawing it rounded, and so does a tail length of 0.501 um; 1.22 draws} -body {
    set b [::wsd::sandbox::copy ranges/grid_generator]
    ::wsd::sandbox::patch $b [file join $::wsd::root tests cases ranges grid_check_removed.patch]
    lassign [::wsd::sandbox::make $b layout CELL=wsd_scl_latch {CELL_PARAMS=clk_w 1.21}] rc out
    set log [file join $b build wsd_scl_latch clk_w-1.21 layout draw.log]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    lassign [::wsd::sandbox::make $b layout CELL=wsd_scl_latch {CELL_PARAMS=tail_l 0.501}] rc3 out3
    set log3 [file join $b build wsd_scl_latch tail_l-0.501 layout draw.log]
    set text3 [expr {[file exists $log3] ? [read_file $log3] : ""}]
    lassign [::wsd::sandbox::make $b layout CELL=wsd_scl_latch {CELL_PARAMS=clk_w 1.22}] rc2 out2
    list [expr {$rc != 0}] [expr {[string first "finger width 0.3025 um is off the kit's 0.005 um grid" "$out$text"] >= 0}] \
        [expr {$rc3 != 0}] [expr {[string first "gate length 0.501 um is off the kit's 0.005 um grid" "$out3$text3"] >= 0}] $rc2
} -result {1 1 1 1 0}

test ranges-grid-drawn-matches {four-finger widths one step off their defaults (wsd_scl_latch clk_w 1.22 and tail_w 60.02, one layout) pass DRC and both LVS decks: the drawn W is the schematic's} -body {
    set b [::wsd::sandbox::copy ranges/grid_drawn]
    lassign [::wsd::sandbox::make $b drc lvs CELL=wsd_scl_latch {CELL_PARAMS=clk_w 1.22 tail_w 60.02}] rc out
    if {$rc} { puts [string range $out end-2000 end] }
    list $rc [regexp {KLayout LVS gate PASS: wsd_scl_latch} $out] [regexp {netgen LVS gate PASS: wsd_scl_latch} $out]
} -result {0 1 1}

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
