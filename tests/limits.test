# config/limits.tcl against the whetstone-div specification's own values,
# read from the copy of the specification in tests/fixtures whose version
# limits.tcl names (CI also checks that copy against the specification
# beside the clone).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root config limits.tcl]

source [file join $::wsd::root tests lib spec.tcl]

# One flag per §2 corner row: 1 when LIMITS holds that corner with the
# row's MOS and RES sections, temperature, VDD and RC rules.
proc ::wsd::spec::corner_flags {limits} {
    set flags {}
    foreach row [table 2] {
        lassign $row name mos res temp vdd rc
        if {![regexp {^(-?[0-9.]+) C$} $temp -> t] || ![regexp {^([0-9.]+) V$} $vdd -> v]} {
            error "unparsed §2 row: $row"
        }
        if {![dict exists $limits corners $name]} { lappend flags 0; continue }
        set mine [dict get $limits corners $name]
        lappend flags [expr {[dict get $mine mos] eq $mos && [dict get $mine res] eq $res
            && [dict get $mine temp] == $t && [dict get $mine vdd] == $v && [dict get $mine rc] eq $rc}]
    }
    return $flags
}

test limits-corners-match-spec {every corner of §2 with its MOS and RES sections, temperature, VDD and RC rules} -body {
    list [llength [dict keys [dict get $::wsd::limits corners]]] [::wsd::spec::corner_flags $::wsd::limits]
} -result {3 {1 1 1}}

test limits-corners-one-value-off {one corner's VDD 10 mV off, or its RC rules paired wrongly, is flagged on that corner alone} -body {
    set l $::wsd::limits; dict set l corners slow_1p08V_125C vdd 1.09
    set a [::wsd::spec::corner_flags $l]
    set l $::wsd::limits; dict set l corners fast_1p32V_m40C rc maximum
    set b [::wsd::spec::corner_flags $l]
    set l $::wsd::limits; dict unset l corners typ_1p20V_25C
    set c [::wsd::spec::corner_flags $l]
    list $a $b $c
} -result {{1 0 1} {1 1 0} {0 1 1}}

test limits-swing-match-spec {the §4 swing limits (typ, slow) and the design swing} -body {
    set s [::wsd::spec::prose 4]
    regexp {I_B\*R_L is ([0-9.]+) V by design} $s -> design
    regexp {>= ([0-9.]+) V at typ and >= ([0-9.]+) V at slow} $s -> typ slow
    set m [dict get $::wsd::limits scl_swing]
    list [expr {[dict get $m design_V] == $design}] \
         [expr {[dict get $m min_V typ_1p20V_25C] == $typ}] \
         [expr {[dict get $m min_V slow_1p08V_125C] == $slow}]
} -result {1 1 1}

test limits-cml-input-match-spec {the §4 bench input levels} -body {
    set s [::wsd::spec::prose 4]
    regexp {common mode VDD - ([0-9.]+) V, ([0-9.]+) V amplitude per side} $s -> cm amp
    set m [dict get $::wsd::limits scl_input]
    list [expr {[dict get $m cm_below_vdd_V] == $cm}] [expr {[dict get $m amplitude_per_side_V] == $amp}]
} -result {1 1}

test limits-toggle-amplitude-match-spec {the §4 toggle-rate amplitude ratio (50 % of the DC value)} -body {
    regexp {differential output amplitude >= ([0-9.]+) % of its DC value} [::wsd::spec::prose 4] -> pct
    expr {[dict get $::wsd::limits scl_toggle_amplitude_ratio_min] == $pct / 100.0}
} -result 1

test limits-spec-version {limits.tcl follows the version of its copy of the specification} -body {
    regexp {^# whetstone-div specification\s+Version ([0-9]+),} $::wsd::spec::text -> v
    list $v [dict get $::wsd::limits spec_version]
} -result {3 3}

test limits-toggle-clock-match-spec {the §4 toggle-rate clock is a sine, and a latch's rate is that of a divide-by-2 (since version 2)} -body {
    set s [::wsd::spec::prose 4]
    list [regexp {The clock is a sine} $s] [dict get $::wsd::limits scl_toggle_clock] \
        [regexp {A latch's rate is that of two copies wired as a divide-by-2} $s]
} -result {1 sine 1}

# One flag per value of row_toggle (§3, version 3: wsd_tspc_div2's maximum
# toggle rate), in the order load_F clock_edge_2080_period crossing_vdd
# high_vdd low_vdd: 1 when LIMITS holds the specification's value.
proc ::wsd::spec::row_toggle_flags {limits} {
    set s [prose 3]
    if {![regexp {Q has exactly one ([0-9.]+) % crossing, the directions alternate, and Q reaches at least ([0-9.]+) % of VDD after a rise and at most ([0-9.]+) % after a fall before the next rising clock edge, with ([0-9.]+) fF on Q and clock edges of ([0-9.]+) % of the period \(20-80 %\)} \
            $s -> cross high low ff edge]} {
        error "§3 states no maximum toggle rate of wsd_tspc_div2 in the form this test reads"
    }
    set t [dict get $limits row_toggle]
    set flags {}
    foreach {k want} [list load_F [expr {$ff * 1e-15}] clock_edge_2080_period [expr {$edge / 100.0}] \
            crossing_vdd [expr {$cross / 100.0}] high_vdd [expr {$high / 100.0}] low_vdd [expr {$low / 100.0}]] {
        lappend flags [expr {[dict exists $t $k] && abs([dict get $t $k] - $want) <= 1e-9 * abs($want)}]
    }
    return $flags
}

test limits-row-toggle-match-spec {the §3 (version 3) toggle-rate conditions of wsd_tspc_div2: 10 fF on Q, clock edges 10 % of the period, one 50 % crossing, 90 % after a rise, 10 % after a fall} -body {
    ::wsd::spec::row_toggle_flags $::wsd::limits
} -result {1 1 1 1 1}

test limits-row-toggle-one-value-off {each toggle-rate value a little off, or missing, is flagged on that value alone} -body {
    set res {}
    foreach {k v} {load_F 11e-15 clock_edge_2080_period 0.11 crossing_vdd 0.51 high_vdd 0.89 low_vdd 0.11} {
        set l $::wsd::limits
        dict set l row_toggle $k $v
        lappend res [::wsd::spec::row_toggle_flags $l]
    }
    set l $::wsd::limits
    dict set l row_toggle [dict remove [dict get $l row_toggle] high_vdd]
    lappend res [::wsd::spec::row_toggle_flags $l]
    set saved $::wsd::spec::text
    set ::wsd::spec::text [string map {"clock edges of 10 %" "clock edges of ten %"} $saved]
    lappend res [catch {::wsd::spec::row_toggle_flags $::wsd::limits} m] [string match "*in the form this test reads*" $m]
    set ::wsd::spec::text $saved
    set res
} -result {{0 1 1 1 1} {1 0 1 1 1} {1 1 0 1 1} {1 1 1 0 1} {1 1 1 1 0} {1 1 1 0 1} 1 1}

test limits-ci-minutes-match-spec {the §8 CI time limit and the machine it holds on (version 3: 2 cores)} -body {
    regexp {CI ends within ([0-9]+) minutes on a machine of ([0-9]+) cores} [::wsd::spec::prose 8] -> m n
    list [expr {[dict get $::wsd::limits ci_minutes_max] == $m}] [expr {[dict get $::wsd::limits ci_cores] == $n}]
} -result {1 1}

test limits-ci-time-gate {flow/ci_time.sh (.ci/run's last step): at the §8 limit passes, one second past it fails, unreadable limits fail, bad arguments exit 2} -body {
    set sh [file join $::wsd::root flow ci_time.sh]
    set lim [expr {60 * [dict get $::wsd::limits ci_minutes_max]}]
    set res {}
    foreach args [list [list 1000 [expr {1000 + $lim}]] [list 1000 [expr {1001 + $lim}]] [list 0 10 [file join $::wsd::root nokit_limits.tcl]] [list x]] {
        set rc [catch {exec bash $sh {*}$args 2>@1} out]
        lappend res [expr {$rc ? [lindex $::errorCode 2] : 0}]
    }
    set res
} -result {0 1 1 2}

test limits-row-match-spec {the §3 row height (8 Metal1 tracks of 0.42 um) and SITE width} -body {
    regexp {height ([0-9.]+) um \(8 Metal1 tracks of ([0-9.]+) um\), SITE `wsd_site`\s+([0-9.]+) x ([0-9.]+) um} \
        [::wsd::spec::prose 3] -> h pitch w h2
    list [expr {[dict get $::wsd::limits row_height_um] == $h && $h == $h2 && abs(8 * $pitch - $h) < 1e-9}] \
        [expr {[dict get $::wsd::limits row_site_width_um] == $w}]
} -result {1 1}

test limits-row-sim-corners-match-spec {§8.3: the row cells' extraction matches the model at typ and slow, the §2 corners of those names} -body {
    regexp {matches the\s+Verilog model at (\w+) and (\w+)} [::wsd::spec::prose 8] -> a b
    set want [lmap w [list $a $b] { lsearch -inline -glob [dict keys [dict get $::wsd::limits corners]] ${w}_* }]
    expr {[dict get $::wsd::limits row_sim_corners] eq $want}
} -result 1

test limits-row-rated-load-is-spec-output-load {every row cell with an output drives the §10 output load in its bench (its description's rated_load)} -body {
    source [file join $::wsd::root flow cell describe.tcl]
    regexp {\| output load \| ([0-9.]+) fF \|} [::wsd::spec::prose 10] -> ff
    set off {}
    foreach c [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]] {
        if {![llength [::wsd::cell::ports_of_direction $c output]]} continue
        if {abs([::wsd::cell::rated_load $c] - $ff * 1e-15) > 1e-21} { lappend off $c }
    }
    set off
} -result {}

test limits-garbled-spec-fails {a specification without §2 makes the comparison fail, not pass} -body {
    set saved $::wsd::spec::text
    set ::wsd::spec::text [string map {"## §2 " "## x2 "} $saved]
    set rc [catch {::wsd::spec::table 2} msg]
    set ::wsd::spec::text $saved
    list $rc $msg
} -result {1 {specification has no §2}}

if {![info exists ::wsd::in_runner]} {cleanupTests}
