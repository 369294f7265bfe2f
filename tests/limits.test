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
} -result {2 2}

test limits-toggle-clock-match-spec {the §4 toggle-rate clock is a sine, and a latch's rate is that of a divide-by-2 (version 2)} -body {
    set s [::wsd::spec::prose 4]
    list [regexp {The clock is a sine} $s] [dict get $::wsd::limits scl_toggle_clock] \
        [regexp {A latch's rate is that of two copies wired as a divide-by-2} $s]
} -result {1 sine 1}

test limits-ci-minutes-match-spec {the §8 CI time limit} -body {
    regexp {CI ends within ([0-9]+) minutes} [::wsd::spec::prose 8] -> m
    expr {[dict get $::wsd::limits ci_minutes_max] == $m}
} -result 1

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
