# Tests of the row cells' extraction and simulation gate (whetstone-div
# specification, §8.3): flow/sim/row_bench.tcl, row_lib.tcl and
# write_row_table.tcl. Fixtures in tests/cases/row_sim/, every one written
# by tests/cases/row_sim/make_fixtures.tcl: small hand-written netlists in
# the form of Magic's frame extraction, test cells rsx_* (a divider, ties,
# a decap, a cell without device) that the tests copy into a sandbox copy
# of the project (build/tests/row_sim), and results of the bench on the
# passing netlists for the table's tests.
#
# The benches on the fixtures run ngspice (about a second each, the
# divider's search some seconds). The real cells are not simulated here:
# `make` signs every row cell off through the Makefile's sim rule, which
# tests/signoff.test drives on a clean copy.

package require tcltest
namespace import ::tcltest::*

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file dirname [info script]]/..]
}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::rowtest {
    variable root $::wsd::root
    variable cases [file join $root tests cases row_sim]
    variable nets [file join $cases netlists]
    variable work [file join $root build tests row_sim_work]
    variable tclsh [info nameofexecutable]
    file delete -force $work
    file mkdir $work
    set ::env(PDK) ihp-sg13g2
    cd $root
    source [file join $root flow sim row_lib.tcl]
    variable limits [::wsd::sim::load_limits]
    variable typ
    variable slow
    lassign [dict get $limits row_sim_corners] typ slow
    # A copy of the project with the test cells beside the real ones.
    variable box [::wsd::sandbox::copy row_sim]
    foreach c [glob -directory [file join $cases cells] *] { file copy -force $c [file join $box cells] }

    proc progress {msg} { puts "row_sim.test: $msg"; flush stdout }

    # Runs SCRIPT (a path) with ARGS; {exit-code output}.
    proc run_script {script args} {
        variable tclsh
        set rc [catch {exec $tclsh $script {*}$args 2>@1} out opts]
        if {!$rc} { return [list 0 $out] }
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }
    # The product's bench, and the sandbox's copy (for the test cells).
    proc bench {args} {
        variable root
        return [run_script [file join $root flow sim row_bench.tcl] {*}$args]
    }
    proc boxbench {args} {
        variable box
        return [run_script [file join $box flow sim row_bench.tcl] {*}$args]
    }
    proc table {args} {
        variable root
        return [run_script [file join $root flow sim write_row_table.tcl] {*}$args]
    }
    proc boxtable {args} {
        variable box
        return [run_script [file join $box flow sim write_row_table.tcl] {*}$args]
    }
    # A run folder under the work folder.
    proc rundir {name} {
        variable work
        return [file join $work $name]
    }
    proc read_file {path} {
        set f [open $path r]; set d [read $f]; close $f
        return $d
    }
    proc write_file {path text} {
        file mkdir [file dirname $path]
        set f [open $path w]; puts -nonewline $f $text; close $f
    }
    # Evaluates SCRIPT in a tclsh whose project root is the sandbox (its
    # cells include the test cells); returns its stdout.
    proc boxeval {script} {
        variable box
        variable tclsh
        set s "namespace eval ::wsd {}; set ::wsd::root [list $box]\n"
        append s "source [list [file join $box flow sim row_lib.tcl]]\n"
        append s "if {\[catch {$script} r\]} { puts \"ERROR: \$r\" } else { puts \$r }\n"
        return [string trim [exec $tclsh << $s]]
    }
    # Does OUT hold the bench's FAIL line with TEXT?
    proc failed_with {out text} {
        expr {[string match "*row_bench: FAIL:*" $out] && [string first $text $out] >= 0}
    }
    proc inv_args {netlist corner dir args} {
        return [list --cell wsd_inv_1 --netlist $netlist --subckt wsd_inv_1_frame --corner $corner --rundir $dir {*}$args]
    }
}

# ---------------------------------------------------------------- kind of bench

test row-kind-1.0 {the bench follows from the description's ports and devices: logic, divider (an input CLK), tie (one output, no input), decap (no signal port); a cell without a device has none} -body {
    ::wsd::rowtest::boxeval {
        list [::wsd::rowsim::bench_kind wsd_inv_1] [::wsd::rowsim::bench_kind rsx_div2] [::wsd::rowsim::bench_kind rsx_tiehi] \
            [::wsd::rowsim::bench_kind rsx_tielo] [::wsd::rowsim::bench_kind rsx_decap] \
            [catch {::wsd::rowsim::bench_kind rsx_tap} m] [string match "*holds no device*" $m]
    }
} -result {logic divider tie tie decap 1 1}

test row-kind-1.1 {logic states: from all zero, every input combination occurs and each input changes alone both ways at every state of the others} -body {
    set s2 [::wsd::rowsim::logic_states {A B}]
    set combos [lsort -unique $s2]
    set single {}
    for {set k 1} {$k < [llength $s2]} {incr k} {
        set a [lindex $s2 [expr {$k - 1}]]; set b [lindex $s2 $k]
        set d {}
        foreach x $a y $b i {0 1} { if {$x != $y} { lappend d $i$y } }
        if {[llength $d] == 1} { lappend single "[lindex $d 0]/[lindex $b [expr {1 - [string index [lindex $d 0] 0]}]]" }
    }
    list [lindex $s2 0] $combos [lsort -unique $single] [::wsd::rowsim::logic_states {A}]
} -result {{0 0} {{0 0} {0 1} {1 0} {1 1}} {00/0 00/1 01/0 01/1 10/0 10/1 11/0 11/1} {0 1 0}}

test row-kind-1.2 {arcs to time: each change of one input alone that moves an output in the model, with both edges; a change of two inputs at once is not timed} -body {
    set states {{0 0} {1 0} {1 1} {0 0} {0 1} {1 1}}
    set model {{0} {0} {1} {0} {0} {1}}
    set ev [::wsd::rowsim::arc_events {A B} {X} $states $model {0 1 2 3 4 5}]
    lmap e $ev { list [dict get $e state] [dict get $e input] [dict get $e in_edge] [dict get $e out_edge] [dict get $e t_s] }
} -result {{2 B rise rise 2} {5 A rise rise 5}}

# ---------------------------------------------------------------- logic bench

foreach corner [list $::wsd::rowtest::typ $::wsd::rowtest::slow] {
    test row-logic-pass-$corner "the hand-written inverter passes at $corner: every sample on its model, both arcs timed, results with units in their keys, the substrate joined to VSS" -body {
        set dir [::wsd::rowtest::rundir inv_$corner]
        lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] $corner $dir]] rc out
        set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
        set arcs [dict get $r arcs]
        set ok_delays [expr {[llength $arcs] == 2}]
        foreach a $arcs {
            foreach k {delay_min_s delay_max_s transition_min_s transition_max_s} {
                if {!([dict get $a $k] > 1e-12 && [dict get $a $k] < 200e-12)} { set ok_delays 0 }
            }
        }
        set spice [::wsd::rowtest::read_file [file join $dir cell.spice]]
        list $rc [dict get $r verdict] [dict get $r bench] [dict get $r samples] \
            [expr {[dict get $r worst_error_V] <= [dict get $r tolerance_V]}] \
            [expr {abs([dict get $r tolerance_V] - 0.1 * [dict get $r vdd_V]) < 1e-9}] $ok_delays \
            [lsort [lmap a $arcs {dict get $a out_edge}]] [dict get $r substrate_tied] \
            [regexp -nocase {\ssub(\s|$)} [join [lsearch -all -inline -not [split $spice \n] {\**}] \n]] \
            [string match "*row_bench: PASS: wsd_inv_1 at $corner*" $out]
    } -result {0 pass logic 3 1 1 1 {fall rise} 1 0 1}
}

test row-logic-fail-1.0 {a buffer written where the inverter is expected fails: its output does not follow the model; results.tcl says fail and why} -body {
    set dir [::wsd::rowtest::rundir inv_buffer]
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_as_buffer.spice] $::wsd::rowtest::typ $dir]] rc out
    set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
    list $rc [::wsd::rowtest::failed_with $out "does not follow its model"] [dict get $r verdict] \
        [string match "*does not follow its model*" [dict get $r reason]]
} -result {1 1 fail 1}

test row-logic-fail-1.1 {a missing netlist fails, naming it} -body {
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets no_such.spice] $::wsd::rowtest::typ [::wsd::rowtest::rundir inv_missing]]] rc out
    list $rc [::wsd::rowtest::failed_with $out "netlist missing or unreadable"] [string match *no_such.spice* $out]
} -result {1 1 1}

test row-logic-fail-1.2 {a truncated netlist (cut inside its .subckt) fails, naming why} -body {
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_truncated.spice] $::wsd::rowtest::typ [::wsd::rowtest::rundir inv_truncated]]] rc out
    list $rc [::wsd::rowtest::failed_with $out "netlist ends inside .subckt"]
} -result {1 1}

test row-logic-fail-1.3 {an unknown corner fails, naming the known ones} -body {
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] fast_9V_0C [::wsd::rowtest::rundir inv_corner]]] rc out
    list $rc [::wsd::rowtest::failed_with $out "corner 'fast_9V_0C' is not in config/limits.tcl"] \
        [string match "*$::wsd::rowtest::typ*" $out]
} -result {1 1 1}

test row-logic-fail-1.4 {a missing Verilog model fails, named: one given by --model, and the cell's own when its file is gone} -body {
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] $::wsd::rowtest::typ \
        [::wsd::rowtest::rundir inv_nomodel] --model [file join $::wsd::rowtest::work none.v]]] rc1 out1
    set box2 [::wsd::sandbox::copy row_sim_nomodel]
    file delete [file join $box2 cells wsd_inv_1 wsd_inv_1.v]
    lassign [::wsd::rowtest::run_script [file join $box2 flow sim row_bench.tcl] {*}[::wsd::rowtest::inv_args \
        [file join $::wsd::rowtest::nets inv_frame.spice] $::wsd::rowtest::typ [::wsd::rowtest::rundir inv_nomodel2]]] rc2 out2
    list $rc1 [::wsd::rowtest::failed_with $out1 "Verilog model missing"] \
        $rc2 [::wsd::rowtest::failed_with $out2 "Verilog model missing"] [string match */cells/wsd_inv_1/wsd_inv_1.v* $out2]
} -result {1 1 1 1 1}

test row-logic-fail-1.5 {a model that does not compile fails, naming iverilog's complaint} -body {
    lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] $::wsd::rowtest::typ \
        [::wsd::rowtest::rundir inv_broken] --model [file join $::wsd::rowtest::cases models wsd_inv_1_broken.v]]] rc out
    list $rc [::wsd::rowtest::failed_with $out "does not compile"]
} -result {1 1}

test row-logic-fail-1.6 {without ngspice or iverilog on PATH the bench fails, naming the tool} -body {
    set res {}
    foreach tool {ngspice iverilog} {
        set saved $::env(PATH)
        set ::env(PATH) [::wsd::sandbox::path_without $tool]
        try {
            lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] \
                $::wsd::rowtest::typ [::wsd::rowtest::rundir inv_no_$tool]]] rc out
        } finally {
            set ::env(PATH) $saved
        }
        lappend res $rc [::wsd::rowtest::failed_with $out "$tool not found on PATH"]
    }
    set res
} -result {1 1 1 1}

test row-logic-fail-1.7 {ngspice output that is missing or unparsed fails the bench (an ngspice that exits 0 and writes nothing, or a line with an extra word)} -body {
    set res {}
    foreach {name body} {silent {exit 0} garbled {n=$(basename "$2" .sp); echo "s0_y 1.2 extra" > "$n.out"; exit 0}} {
        set bin [file join $::wsd::rowtest::work fake_$name]
        file mkdir $bin
        ::wsd::rowtest::write_file [file join $bin ngspice] "#!/bin/sh\n$body\n"
        file attributes [file join $bin ngspice] -permissions 0755
        set saved $::env(PATH)
        set ::env(PATH) $bin:$saved
        try {
            lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args [file join $::wsd::rowtest::nets inv_frame.spice] \
                $::wsd::rowtest::typ [::wsd::rowtest::rundir inv_fake_$name]]] rc out
        } finally {
            set ::env(PATH) $saved
        }
        lappend res $rc [::wsd::rowtest::failed_with $out [dict get {silent "ngspice wrote no" garbled "missing or unparsed"} $name]]
    }
    set res
} -result {1 1 1 1}

test row-logic-fail-1.8 {a cell without a device gets no bench: the bench fails, naming why} -body {
    lassign [::wsd::rowtest::boxbench --cell rsx_tap --netlist [file join $::wsd::rowtest::nets inv_frame.spice] --subckt rsx_tap_frame \
        --corner $::wsd::rowtest::typ --rundir [::wsd::rowtest::rundir tap]] rc out
    list $rc [::wsd::rowtest::failed_with $out "holds no device"]
} -result {1 1}

test row-logic-fail-2.0 {an unknown cell, a cell that is not a row cell, a kit missing from PDK_ROOT, a netlist without the named .subckt and one whose .subckt ports are swapped each fail, named} -body {
    set inv [file join $::wsd::rowtest::nets inv_frame.spice]
    set swapped [file join $::wsd::rowtest::work inv_swapped.spice]
    ::wsd::rowtest::write_file $swapped [string map {".subckt wsd_inv_1_frame A Y VDD VSS" ".subckt wsd_inv_1_frame Y A VDD VSS"} \
        [::wsd::rowtest::read_file $inv]]
    set typ $::wsd::rowtest::typ
    set res {}
    foreach {args text} [list \
            [list --cell wsd_no_such --netlist $inv --subckt x] "unknown cell 'wsd_no_such'" \
            [list --cell wsd_scl_latch --netlist $inv --subckt x] "is of kind scl, not a row cell" \
            [list --cell wsd_inv_1 --netlist $inv --subckt wsd_inv_2_frame] "no .subckt wsd_inv_2_frame" \
            [list --cell wsd_inv_1 --netlist $swapped --subckt wsd_inv_1_frame] "ports are 'Y A VDD VSS', expected 'A Y VDD VSS'"] {
        lassign [::wsd::rowtest::bench {*}$args --corner $typ --rundir [::wsd::rowtest::rundir inv_args]] rc out
        lappend res $rc [::wsd::rowtest::failed_with $out $text]
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::wsd::rowtest::work no_kit]
    try {
        lassign [::wsd::rowtest::bench {*}[::wsd::rowtest::inv_args $inv $typ [::wsd::rowtest::rundir inv_nokit]]] rc out
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    lappend res $rc [::wsd::rowtest::failed_with $out "no ihp-sg13g2 kit"]
} -result {1 1 1 1 1 1 1 1 1 1}

test row-logic-fail-1.9 {bad arguments exit 2 with the usage} -body {
    lassign [::wsd::rowtest::bench --cell wsd_inv_1] rc out
    list $rc [string match "*--netlist is required*usage*" $out]
} -result {2 1}

# ---------------------------------------------------------------- picks and thresholds

test row-pick-1.0 {worst sample error: the greatest error over samples and outputs, whichever order the samples come in} -body {
    set v {{1.19 0.02} {0.30 1.10}}
    set e {{1 0} {0 1}}
    set a [::wsd::rowsim::worst_error $v $e 1.2]
    set b [::wsd::rowsim::worst_error [lreverse $v] [lreverse $e] 1.2]
    set c [::wsd::rowsim::worst_error {{0.05} {0.2}} {{0} {0}} 1.2]
    set d [::wsd::rowsim::worst_error {{0.2} {0.05}} {{0} {0}} 1.2]
    list [format %.3f [dict get $a error_V]] [dict get $a sample] [dict get $a output_index] \
        [format %.3f [dict get $b error_V]] [dict get $b sample] \
        [format %.3f [dict get $c error_V]] [dict get $c sample] [format %.3f [dict get $d error_V]] [dict get $d sample]
} -result {0.300 1 0 0.300 0 0.200 1 0.200 0}

test row-pick-1.1 {logic verdict: a worst error just under 10 % of VDD passes, just over fails} -body {
    set vdd 1.2
    set tol [expr {[::wsd::rowsim::target row_level_tolerance_vdd] * $vdd}]
    set in [::wsd::rowsim::logic_verdict [list [list [expr {$vdd - $tol + 1e-4}]] {0.0}] {{1} {0}} $vdd $tol]
    set out [::wsd::rowsim::logic_verdict [list [list [expr {$vdd - $tol - 1e-4}]] {0.0}] {{1} {0}} $vdd $tol]
    set out0 [::wsd::rowsim::logic_verdict [list {1.2} [list [expr {$tol + 1e-4}]]] {{1} {0}} $vdd $tol]
    list $tol [dict get $in pass] [dict get $out pass] [dict get $out0 pass]
} -result {0.12 1 0 0}

test row-pick-1.2 {span and arcs: least and greatest delay and transition over an arc's events, either order} -body {
    set e1 {input A output X out_edge rise delay_s 10e-12 transition_s 40e-12}
    set e2 {input A output X out_edge rise delay_s 30e-12 transition_s 20e-12}
    set e3 {input B output X out_edge fall delay_s 15e-12 transition_s 25e-12}
    set res {}
    foreach evs [list [list $e1 $e2 $e3] [list $e3 $e2 $e1]] {
        foreach a [lsort -index 1 [::wsd::rowsim::arcs $evs]] {
            lappend res [dict get $a input] [dict get $a events] [dict get $a delay_min_s] [dict get $a delay_max_s] \
                [dict get $a transition_min_s] [dict get $a transition_max_s]
        }
    }
    list $res [::wsd::rowsim::span {3 1 2}] [::wsd::rowsim::span {2 1 3}]
} -result {{A 2 10e-12 30e-12 20e-12 40e-12 B 1 15e-12 15e-12 25e-12 25e-12 A 2 10e-12 30e-12 20e-12 40e-12 B 1 15e-12 15e-12 25e-12 25e-12} {min 1 max 3} {min 1 max 3}}

test row-pick-1.3 {divider amplitude: the least step between consecutive samples, over outputs in either order} -body {
    set q {0.0 1.2 0.1 1.0}
    set qn {1.2 0.0 1.2 0.0}
    list [::wsd::rowsim::divider_amplitude [list $q]] [::wsd::rowsim::divider_amplitude [list [lreverse $q]]] \
        [::wsd::rowsim::divider_amplitude [list $q $qn]] [::wsd::rowsim::divider_amplitude [list $qn $q]]
} -result {0.9 0.9 0.9 0.9}

test row-pick-1.4 {divider check at its limit: amplitude just over 50 % of VDD with every sample on the model passes, just under fails, a differing sample fails} -body {
    set vdd 1.08
    set rmin [dict get $::wsd::rowtest::limits scl_toggle_amplitude_ratio_min]
    set res [list $rmin]
    foreach d {1e-4 -1e-4} {
        set hi [expr {$rmin * $vdd + $d}]
        set v [list [list 0 $hi 0 $hi]]
        lappend res [dict get [::wsd::rowsim::divider_verdict {{0 1 0 1}} {{0 1 0 1}} $v $vdd $rmin] pass]
    }
    lappend res [dict get [::wsd::rowsim::divider_verdict {{0 1 0 1}} {{0 1 1 0}} {{0 1.08 0 1.08}} $vdd $rmin] pass]
} -result {0.50 1 0 0}

test row-pick-1.5 {maximum toggle rate: the search keeps the highest passing frequency, for two made-up limits} -body {
    set res {}
    foreach limit {5.3e9 17.9e9} {
        set fs [::wsd::sim::fmax_search [list apply {{lim f} { dict create pass [expr {$f <= $lim}] mismatches 0 ratio 1 }} $limit] 2e9 40e9 9]
        lappend res [expr {[dict get $fs pass_Hz] <= $limit && [dict get $fs fail_Hz] > $limit \
            && abs([dict get $fs fail_Hz] - [dict get $fs pass_Hz] - [dict get $fs resolution_Hz]) < 1}]
    }
    set res
} -result {1 1}

test row-pick-1.6 {tie level: 1 % of VDD off the model's level passes just inside, fails just outside; 0.85 x VDD fails a tie-high} -body {
    set vdd 1.2
    set tol [expr {[::wsd::rowsim::target row_tie_tolerance_vdd] * $vdd}]
    list [dict get [::wsd::rowsim::tie_verdict [expr {$vdd - $tol + 1e-6}] 1 $vdd $tol] pass] \
        [dict get [::wsd::rowsim::tie_verdict [expr {$vdd - $tol - 1e-6}] 1 $vdd $tol] pass] \
        [dict get [::wsd::rowsim::tie_verdict [expr {$tol - 1e-6}] 0 $vdd $tol] pass] \
        [dict get [::wsd::rowsim::tie_verdict [expr {$tol + 1e-6}] 0 $vdd $tol] pass] \
        [dict get [::wsd::rowsim::tie_verdict [expr {0.85 * $vdd}] 1 $vdd $tol] pass]
} -result {1 0 1 0 0}

test row-pick-1.7 {decap: a supply current just under the bound passes, just over fails (DC path); a capacitance that is not positive fails} -body {
    set imax [::wsd::rowsim::target row_decap_leakage_max_A]
    list $imax [dict get [::wsd::rowsim::decap_verdict [expr {$imax * 0.999}] 50e-15 $imax] pass] \
        [::wsd::rowsim::decap_verdict [expr {$imax * 1.001}] 50e-15 $imax] \
        [dict get [::wsd::rowsim::decap_verdict 1e-9 0 $imax] why]
} -result {100e-9 1 {pass 0 why dc_path} capacitance}

# ---------------------------------------------------------------- divider phase

namespace eval ::wsd::rowtest {
    # Made-up crossings of a divide-by-2 on a clock of period T rising at
    # EDGE + m T: in periods FIRST .. LAST - 1 one toggle each, a rise RISE_D
    # after the period's edge in odd periods and a fall FALL_D after it in
    # even ones (either delay may exceed T).
    proc toggles {T edge first last rise_d fall_d} {
        set out {}
        for {set m $first} {$m < $last} {incr m} {
            if {$m % 2} {
                lappend out [list [expr {$edge + $m * $T + $rise_d}] rise]
            } else {
                lappend out [list [expr {$edge + $m * $T + $fall_d}] fall]
            }
        }
        return [lsort -real -index 0 $out]
    }
    # The crossings of TOGGLES that fall within FROM .. TO.
    proc within {crossings from to} {
        lmap c $crossings { if {[lindex $c 0] < $from || [lindex $c 0] > $to} continue; set c }
    }
    # For each sample time: its distance to the crossing before it less its
    # distance to the one after (0 when midway); the greatest magnitude.
    proc off_middle {crossings samples} {
        set worst 0.0
        foreach t $samples {
            set before ""
            set after ""
            foreach c $crossings {
                set x [lindex $c 0]
                if {$x <= $t} { set before $x } elseif {$after eq ""} { set after $x }
            }
            if {$before eq "" || $after eq ""} { return "sample $t not between crossings" }
            set worst [expr {max($worst, abs(($t - $before) - ($after - $t)))}]
        }
        return $worst
    }
    # Figures of a phase dict in ps, 3 decimals.
    proc ps3 {ph keys} {
        lmap k $keys { format %.3f [expr {[dict get $ph $k] * 1e12}] }
    }
}

test row-phase-1.0 {divider phase: the offsets after the rising clock edge, modulo the period, and samples midway between the transitions; equal delays, rise and fall apart, and delays past a period} -body {
    set T 100e-12
    set edge 50e-12
    set from [expr {16 * $T}]
    set to [expr {33 * $T}]
    set res {}
    # rise delay, fall delay (ps): equal; unequal; both past a period
    # (130, 150: the phase is 30, 50 after an edge); one each side of a
    # period (96, 106: the offsets 96 and 6 wrap; their plain mean, 51,
    # would put the samples on the transitions, 1 ps after the edge).
    foreach {rd fd} {40 40 30 70 130 150 96 106} {
        set all [::wsd::rowtest::toggles $T $edge 10 40 [expr {$rd * 1e-12}] [expr {$fd * 1e-12}]]
        set cr [::wsd::rowtest::within $all $from $to]
        set ph [::wsd::rowsim::divider_phase $cr $T $edge $from $to 0.1]
        set st [::wsd::rowsim::divider_sample_times $T $edge 16 16 [dict get $ph sample_offset_s]]
        lappend res [dict get $ph divides] {*}[::wsd::rowtest::ps3 $ph {rise_offset_s fall_offset_s offset_s sample_offset_s}] \
            [expr {[::wsd::rowtest::off_middle $all $st] < 1e-16}] [expr {[lindex $st 0] >= $from && [lindex $st end] <= $to}]
    }
    set res
} -result {1 40.000 40.000 40.000 90.000 1 1 1 30.000 70.000 50.000 0.000 1 1 1 30.000 50.000 40.000 90.000 1 1 1 96.000 6.000 1.000 51.000 1 1}

test row-phase-1.1 {divider phase: the measured case of wsd_tspc_div2 at 5 GHz (Q rising 170.3 ps, falling 203.9 ps after the edge, T = 200 ps) is sampled 87.1 ps after the edge, in the middle of the low and the high stretch} -body {
    set T 200e-12
    set edge 100e-12
    set all [::wsd::rowtest::toggles $T $edge 10 40 170.3e-12 203.9e-12]
    set cr [::wsd::rowtest::within $all [expr {16 * $T}] [expr {33 * $T}]]
    set ph [::wsd::rowsim::divider_phase $cr $T $edge [expr {16 * $T}] [expr {33 * $T}] 0.1]
    set st [::wsd::rowsim::divider_sample_times $T $edge 16 16 [dict get $ph sample_offset_s]]
    list {*}[::wsd::rowtest::ps3 $ph {rise_offset_s fall_offset_s offset_s sample_offset_s}] \
        [expr {[::wsd::rowtest::off_middle $all $st] < 1e-16}] [dict get $ph crossings] [dict get $ph rises] [dict get $ph falls]
} -result {170.300 3.900 187.100 87.100 1 17 9 8}

test row-phase-1.2 {divider phase: crossings of a wrong spacing do not divide, named: every half period (an inverter), every 1.5 periods (divide by 3), one toggle late by 0.11 period, toggling that stops; 0.09 period late still divides} -body {
    set T 100e-12
    set edge 50e-12
    set from [expr {16 * $T}]
    set to [expr {33 * $T}]
    set res {}
    # An inverter: a fall at each rising edge, a rise at each falling one.
    set inv {}
    for {set m 10} {$m < 40} {incr m} {
        lappend inv [list [expr {$edge + $m * $T + 10e-12}] fall] [list [expr {$edge + ($m + 0.5) * $T + 10e-12}] rise]
    }
    # Divide by 3: a toggle every 1.5 periods.
    set div3 {}
    for {set k 0} {$k < 30} {incr k} {
        lappend div3 [list [expr {$edge + 10 * $T + 1.5 * $k * $T + 20e-12}] [expr {$k % 2 ? "rise" : "fall"}]]
    }
    set good [::wsd::rowtest::toggles $T $edge 10 40 40e-12 40e-12]
    # One crossing in the middle of the window moved late by D periods.
    set late [list {crossings d T} {
        set k [expr {[llength $crossings] / 2}]
        lset crossings $k 0 [expr {[lindex $crossings $k 0] + $d * $T}]
        return $crossings
    }]
    foreach {name cr} [list inverter $inv div3 $div3 late_0.11 [apply $late $good 0.11 $T] late_0.09 [apply $late $good 0.09 $T] \
            stops [::wsd::rowtest::toggles $T $edge 10 26 40e-12 40e-12]] {
        set ph [::wsd::rowsim::divider_phase [::wsd::rowtest::within $cr $from $to] $T $edge $from $to 0.1]
        lappend res $name [dict get $ph divides]
        if {![dict get $ph divides]} { lappend res [regexp {periods apart, not 2|stops toggling} [dict get $ph why] hit] $hit }
    }
    set res
} -result {inverter 0 1 {periods apart, not 2} div3 0 1 {periods apart, not 2} late_0.11 0 1 {periods apart, not 2} late_0.09 1 stops 0 1 {stops toggling}}

test row-phase-1.3 {divider phase: no crossing, or crossings of one direction only, do not divide; crossings out of the window or of no direction are refused} -body {
    set T 100e-12
    set a [::wsd::rowsim::divider_phase {} $T 50e-12 1.6e-9 3.3e-9 0.1]
    set b [::wsd::rowsim::divider_phase {{2e-9 rise}} $T 50e-12 1.6e-9 3.3e-9 0.1]
    list [dict get $a divides] [dict get $a why] [dict get $a crossings] [dict get $a spacing_min_s] \
        [dict get $b divides] [string match "*only as a rise*" [dict get $b why]] \
        [catch {::wsd::rowsim::divider_phase {{1e-9 rise}} $T 50e-12 1.6e-9 3.3e-9 0.1} m1] [string match "*outside the window*" $m1] \
        [catch {::wsd::rowsim::divider_phase {{2e-9 up}} $T 50e-12 1.6e-9 3.3e-9 0.1} m2] [string match "*is not {t rise|fall}*" $m2] \
        [catch {::wsd::rowsim::divider_phase {{2.1e-9 rise} {2e-9 fall}} $T 50e-12 1.6e-9 3.3e-9 0.1} m3] [string match "*out of time order*" $m3]
} -result {0 {the output does not cross VDD/2 after settling} 0 {} 0 1 1 1 1 1 1 1}

test row-phase-1.4 {divider phase: the least and greatest spacing of same-direction crossings, with the short and the long spacing in either order} -body {
    set T 100e-12
    set res {}
    foreach order {{1.95 2.05} {2.05 1.95}} {
        # rise, fall, then rises spaced by ORDER's periods (falls 2 T apart).
        lassign $order g1 g2
        set r0 1.65e-9
        set cr [list [list $r0 rise] [list [expr {$r0 + $T}] fall] [list [expr {$r0 + $g1 * $T}] rise] \
            [list [expr {$r0 + 3 * $T}] fall] [list [expr {$r0 + ($g1 + $g2) * $T}] rise] [list [expr {$r0 + 5 * $T}] fall]]
        set ph [::wsd::rowsim::divider_phase $cr $T 50e-12 1.6e-9 2.2e-9 0.1]
        lappend res [dict get $ph divides] [format %.2f [expr {[dict get $ph spacing_min_s] / $T}]] [format %.2f [expr {[dict get $ph spacing_max_s] / $T}]]
    }
    set res
} -result {1 1.95 2.05 1 1.95 2.05}

test row-phase-1.5 {waveform: crossings of a level in time order with their direction, within the window; values between points; a point at the level counts below it} -body {
    set t {0 1 2 3 4 5 6}
    set v {0 1 0 0.5 1 0.5 0}
    set all [::wsd::rowsim::crossings $t $v 0.5 0 6]
    set part [::wsd::rowsim::crossings $t $v 0.5 1 6]
    list $all $part [::wsd::rowsim::wave_at $t $v 0.25] [::wsd::rowsim::wave_at $t $v 6] \
        [catch {::wsd::rowsim::wave_at $t $v 6.5} m] [string match "*outside the waveform*" $m] \
        [::wsd::rowsim::wrap -0.25 1.0] [::wsd::rowsim::wrap 2.25 1.0]
} -result {{{0.5 rise} {1.5 fall} {3.0 rise} {5.0 fall}} {{1.5 fall} {3.0 rise} {5.0 fall}} 0.25 0.0 1 1 0.75 0.25}

test row-phase-1.6 {waveform file: wrdata's header and rows are read; a missing, empty, header-only or garbled file, another header or time going back is refused} -body {
    set dir [file join $::wsd::rowtest::work wave]
    file mkdir $dir
    set res {}
    foreach {name text} {
        good "time v(q)\n0 0.0\n1e-12 0.6\n2e-12 1.2\n"
        empty ""
        header_only "time v(q)\n"
        garbled "time v(q)\n0 0.0\n1e-12 nan\n"
        short_row "time v(q)\n0 0.0\n1e-12\n"
        other_header "time v(qb)\n0 0.0\n1e-12 0.6\n"
        backwards "time v(q)\n0 0.0\n2e-12 0.6\n1e-12 1.2\n"} {
        set path [file join $dir $name.wave]
        ::wsd::rowtest::write_file $path $text
        if {[catch {::wsd::rowsim::read_wave $path {v(q)}} w]} {
            set w [string map [list $path ""] $w]
            lappend res $name [lindex [regexp -inline {empty waveform|no waveform|is not a number|values, not|header|goes back} $w] 0]
        } else {
            lappend res $name [dict get $w time] [dict get $w v(q)]
        }
    }
    lappend res [catch {::wsd::rowsim::read_wave [file join $dir none.wave] {v(q)}} m] [string match "*ngspice wrote no*" $m]
} -result {good {0 1e-12 2e-12} {0.0 0.6 1.2} empty {empty waveform} header_only {no waveform} garbled {is not a number} short_row {values, not} other_header header backwards {goes back} 1 1}

# ---------------------------------------------------------------- divider, tie and decap benches

test row-divider-1.0 {the hand-written TSPC divide-by-2 divides at the check frequency at typ; its maximum toggle rate lies between the search bounds, one resolution below the first failing step} -body {
    ::wsd::rowtest::progress "divider bench on the TSPC fixture (some seconds)"
    set dir [::wsd::rowtest::rundir div2]
    lassign [::wsd::rowtest::boxbench --cell rsx_div2 --netlist [file join $::wsd::rowtest::nets div2_frame.spice] \
        --subckt rsx_div2_frame --corner $::wsd::rowtest::typ --rundir $dir] rc out
    set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
    set T [expr {1.0 / [dict get $r check_Hz]}]
    set d [lindex [dict get $r clock_to_output] 0]
    set ph [lindex [dict get $r check_run phases] 0]
    # Samples midway between the transitions: each sample a mean
    # transition's offset plus half a period after a rising edge.
    set mid 1
    foreach t [lindex [dict get $r check_run sample_times_s] 0] {
        set x [::wsd::rowsim::wrap [expr {$t - 0.5 * $T - [dict get $ph offset_s] - 0.5 * $T}] $T]
        if {min($x, $T - $x) > 1e-15} { set mid 0 }
    }
    list $rc [dict get $r verdict] [dict get $r bench] [dict get $r check_Hz] [dict get $r check_run pass] \
        [expr {[dict get $r fmax_Hz] > [dict get $r check_Hz] && [dict get $r fmax_Hz] < 40e9}] \
        [expr {abs([dict get $r fmax_fail_Hz] - [dict get $r fmax_Hz] - [dict get $r fmax_resolution_Hz]) < 1e-4 * [dict get $r fmax_resolution_Hz]}] \
        [dict get $d output] [expr {[dict get $d rise_s] > 1e-12 && [dict get $d rise_s] < $T}] \
        [expr {[dict get $d fall_s] > 1e-12 && [dict get $d fall_s] < $T}] \
        [expr {[dict get $d rise_s] == [dict get $ph rise_offset_s] && [dict get $d fall_s] == [dict get $ph fall_offset_s]}] \
        [dict get $ph divides] [dict get $ph crossings] $mid [llength [lindex [dict get $r check_run sample_times_s] 0]] \
        [string match "*clock-to-output at 2 GHz: CLK rising to Q rising * ps, to Q falling * ps*" $out] \
        [lsort -unique [lmap run [dict get $r fmax_runs] {expr {[dict get $run pass] <= [dict get $run divides]}}]]
} -result {0 pass divider 2e9 1 1 1 Q 1 1 1 1 17 1 16 1 1}

test row-divider-1.1 {an inverter driven by CLK, wired as the divider, fails: it does not divide at the check frequency} -body {
    set dir [::wsd::rowtest::rundir div2_inverter]
    lassign [::wsd::rowtest::boxbench --cell rsx_div2 --netlist [file join $::wsd::rowtest::nets div2_inverter.spice] \
        --subckt rsx_div2_frame --corner $::wsd::rowtest::typ --rundir $dir] rc out
    set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
    list $rc [::wsd::rowtest::failed_with $out "does not divide at 2 GHz"] [dict get $r verdict] \
        [string match "*Q: * crossings * are 1.000 periods apart, not 2 +- 0.1*" [dict get $r reason]] \
        [dict get $r check_run divides] [dict exists $r check_run mismatches]
} -result {1 1 fail 1 0 0}

test row-divider-1.2 {a divider run never passes on a waveform that is missing, empty, header-only, unparsed or flat: the bench fails, naming why} -body {
    set res {}
    foreach {name body text} {
        silent {exit 0} "ngspice wrote no"
        empty {n=$(basename "$2" .sp); : > "$n.wave"; exit 0} "empty waveform"
        header {n=$(basename "$2" .sp); printf 'time v(q)\n' > "$n.wave"; exit 0} "no waveform"
        garbled {n=$(basename "$2" .sp); printf 'time v(q)\n0 0\n1e-9 0.6 extra\n' > "$n.wave"; exit 0} "values, not 2"
        flat {n=$(basename "$2" .sp); printf 'time v(q)\n0 0\n1e-7 0\n' > "$n.wave"; exit 0} "does not divide at 2 GHz (row_div_check_Hz of config/targets.tcl): Q: the output does not cross VDD/2 after settling"} {
        set bin [file join $::wsd::rowtest::work fake_div_$name]
        file mkdir $bin
        ::wsd::rowtest::write_file [file join $bin ngspice] "#!/bin/sh\n$body\n"
        file attributes [file join $bin ngspice] -permissions 0755
        set saved $::env(PATH)
        set ::env(PATH) $bin:$saved
        try {
            lassign [::wsd::rowtest::boxbench --cell rsx_div2 --netlist [file join $::wsd::rowtest::nets div2_frame.spice] \
                --subckt rsx_div2_frame --corner $::wsd::rowtest::typ --rundir [::wsd::rowtest::rundir div2_fake_$name]] rc out
        } finally {
            set ::env(PATH) $saved
        }
        lappend res $name $rc [::wsd::rowtest::failed_with $out $text]
    }
    set res
} -result {silent 1 1 empty 1 1 header 1 1 garbled 1 1 flat 1 1}

test row-tie-1.0 {tie cells: a tie-high and a tie-low pass at their model's level; a tie-high whose output sits at 0.85 x VDD fails, naming its level} -body {
    set res {}
    foreach {cell net} {rsx_tiehi tiehi_frame rsx_tielo tielo_frame rsx_tiehi tiehi_085} {
        set dir [::wsd::rowtest::rundir tie_$net]
        lassign [::wsd::rowtest::boxbench --cell $cell --netlist [file join $::wsd::rowtest::nets $net.spice] \
            --subckt ${cell}_frame --corner $::wsd::rowtest::typ --rundir $dir] rc out
        set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
        lappend res $rc [dict get $r expected] [format %.2f [expr {[dict get $r level_V] / [dict get $r vdd_V]}]]
    }
    lappend res [::wsd::rowtest::failed_with $out "sits at 1.02"]
} -result {0 1 1.00 0 0 0.00 1 1 0.85 1}

test row-decap-1.0 {decap: MOS capacitors pass with a positive capacitance and a supply current under the bound; a resistor VDD-VSS fails the DC path check} -body {
    set res {}
    foreach net {decap_frame decap_resistor} {
        set dir [::wsd::rowtest::rundir $net]
        lassign [::wsd::rowtest::boxbench --cell rsx_decap --netlist [file join $::wsd::rowtest::nets $net.spice] \
            --subckt rsx_decap_frame --corner $::wsd::rowtest::typ --rundir $dir] rc out
        lappend res $rc
        if {!$rc} {
            set r [::wsd::rowsim::read_results [file join $dir results.tcl]]
            lappend res [expr {[dict get $r capacitance_F] > 20e-15 && [dict get $r capacitance_F] < 100e-15}] \
                [expr {[dict get $r supply_current_A] < [dict get $r leakage_max_A]}]
        }
    }
    lappend res [::wsd::rowtest::failed_with $out "DC path VDD-VSS"]
} -result {0 1 1 1 1}

# ---------------------------------------------------------------- table

namespace eval ::wsd::rowtest {
    # The results fixtures of BENCH at both corners.
    proc results {bench} {
        variable cases
        variable typ
        variable slow
        return [list [file join $cases results ${bench}_$typ.tcl] [file join $cases results ${bench}_$slow.tcl]]
    }
    # A one-cell LEF of CELL, W um wide.
    proc lef {cell w} {
        variable work
        set path [file join $work lef $cell.lef]
        write_file $path "VERSION 5.7 ;\nMACRO $cell\n  CLASS CORE ;\n  SIZE $w BY 3.360 ;\nEND $cell\nEND LIBRARY\n"
        return $path
    }
}

test row-table-1.0 {the logic table: area and sites from the LEF, each corner's verdict and worst error, every arc's delay and transition, a dated Command line that install_table.tcl accepts} -body {
    lassign [::wsd::rowtest::table --cell wsd_inv_1 --lef [file join $::wsd::root cells wsd_inv_1 wsd_inv_1.lef] \
        {*}[::wsd::rowtest::results logic] --command "make sim CELL=wsd_inv_1"] rc out
    set md [file join $::wsd::rowtest::work table_logic.md]
    ::wsd::rowtest::write_file $md "$out\n"
    set installed [file join $::wsd::rowtest::work installed.md]
    file delete $installed
    set inst [catch {exec $::wsd::rowtest::tclsh [file join $::wsd::root flow sim install_table.tcl] $md $installed}]
    list $rc [string match "*| 4.8384 um^2 (1.440 x 3.360 um*| 3 sites of 0.48 um |*" $out] \
        [llength [regexp -all -inline -line {^\| (?:typ_1p20V_25C|slow_1p08V_125C) \| 1\.\d\d V \| .* \| pass \|$} $out]] \
        [llength [regexp -all -inline -line {^\| \S+ \| A -> Y (?:rise|fall) \| \d+\.\d\d ps \| \d+\.\d\d ps \|$} $out]] \
        [regexp -line {^Command: `make sim CELL=wsd_inv_1`; table written \d{4}-\d\d-\d\d \(UTC\)\.$} $out] \
        $inst [file exists $installed]
} -result {0 1 2 4 1 0 1}

test row-table-1.1 {divider, tie and decap tables give their figures at both corners} -body {
    set res {}
    foreach {bench cell pattern} {
        divider rsx_div2 {*| CLK rise -> Q rise | CLK rise -> Q fall | maximum toggle rate |*| typ_1p20V_25C | 1.20 V | 25 C | * % of VDD | *.?? ps | *.?? ps | *.* GHz | *.* GHz | pass |*| slow_1p08V_125C |*}
        tie rsx_tiehi {*| typ_1p20V_25C | 1.20 V | 25 C | HI | 1 | 1.2000 V | 0.00 mV | 12.0 mV | pass |*| slow_1p08V_125C |*}
        decap rsx_decap {*| typ_1p20V_25C | 1.20 V | 25 C | * nA | 100 nA | *.* fF | *.* fF | pass |*| slow_1p08V_125C |*}} {
        lassign [::wsd::rowtest::boxtable --cell $cell --lef [::wsd::rowtest::lef $cell 0.960] {*}[::wsd::rowtest::results $bench] \
            --command "make sim CELL=$cell"] rc out
        lappend res $rc [string match $pattern $out] [string match "*| 2 sites of 0.48 um |*" $out]
    }
    set res
} -result {0 1 1 0 1 1 0 1 1}

test row-table-1.2 {a cell without a device: area and sites only, and the table says there is no bench because it holds no device; results for it fail} -body {
    set lef [file join $::wsd::rowtest::cases lef rsx_tap.lef]
    lassign [::wsd::rowtest::boxtable --cell rsx_tap --lef $lef --command "make sim CELL=rsx_tap"] rc out
    lassign [::wsd::rowtest::boxtable --cell rsx_tap --lef $lef {*}[::wsd::rowtest::results logic] --command x] rc2 out2
    list $rc [string match "*holds no device*no bench*| 1.6128 um^2 *| 1 site of 0.48 um |*Command: `make sim CELL=rsx_tap`*" $out] \
        [string match "*## *" $out] $rc2
} -result {0 1 0 1}

test row-table-1.3 {the table refuses: a corner missing, a failed run, results of another cell, a garbled results file, a LEF width off the site grid} -body {
    lassign [::wsd::rowtest::results logic] t s
    set bad [file join $::wsd::rowtest::work results_failed.tcl]
    set r [::wsd::rowtest::read_file $s]
    dict set r verdict fail
    dict set r reason "made-up failure"
    ::wsd::rowtest::write_file $bad $r
    set garbled [file join $::wsd::rowtest::work results_garbled.tcl]
    ::wsd::rowtest::write_file $garbled "cell wsd_inv_1 \{corner"
    set lef [file join $::wsd::root cells wsd_inv_1 wsd_inv_1.lef]
    set res {}
    foreach {files lefp text} [list [list $t] $lef "no results at corner slow_1p08V_125C" \
            [list $t $bad] $lef "fails at slow_1p08V_125C: made-up failure" \
            [list $t $t] $lef "given twice" \
            [list $t $garbled] $lef "garbled" \
            [list $t $s] [::wsd::rowtest::lef wsd_inv_1 1.000] "not a whole number"] {
        lassign [::wsd::rowtest::table --cell wsd_inv_1 --lef $lefp {*}$files --command x] rc out
        lappend res $rc [expr {[string first $text $out] >= 0}]
    }
    lassign [::wsd::rowtest::boxtable --cell rsx_tiehi --lef [::wsd::rowtest::lef rsx_tiehi 0.960] {*}[::wsd::rowtest::results logic] --command x] rc out
    lappend res $rc [expr {[string first "not rsx_tiehi" $out] >= 0}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test row-table-1.4 {divider results without the clock-to-output delays (of the bench before it read the output's phase) are refused, naming the key} -body {
    lassign [::wsd::rowtest::results divider] t sl
    set old [file join $::wsd::rowtest::work results_divider_old.tcl]
    set r [::wsd::rowtest::read_file $sl]
    ::wsd::rowtest::write_file $old [dict remove $r clock_to_output]
    lassign [::wsd::rowtest::boxtable --cell rsx_div2 --lef [::wsd::rowtest::lef rsx_div2 0.960] $t $old --command x] rc out
    list $rc [string match "*missing key(s) of a divider bench: clock_to_output*" $out]
} -result {1 1}

test row-results-1.0 {results fixtures: every key of their bench, each figure's unit in its key name, and a note saying how they were made} -body {
    set res {}
    foreach bench {logic divider tie decap} {
        foreach f [::wsd::rowtest::results $bench] {
            set r [::wsd::rowsim::read_results $f]
            set missing {}
            foreach k [concat $::wsd::rowsim::common_keys [dict get $::wsd::rowsim::bench_keys $bench]] {
                if {![dict exists $r $k]} { lappend missing $k }
            }
            lappend res [llength $missing] [string match "*make_fixtures.tcl*" [dict get $r note]]
        }
    }
    lsort -unique $res
} -result {0 1}

if {![info exists ::wsd::in_runner]} { tcltest::cleanupTests }
