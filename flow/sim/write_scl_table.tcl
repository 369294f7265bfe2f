# Markdown table of an SCL cell's bench results, one row per corner
# (whetstone-div specification, §4: a table at typ and slow of swing,
# supply current, delay and maximum toggle rate).
#
#   tclsh flow/sim/write_scl_table.tcl --cell CELL RESULTS.tcl [RESULTS.tcl ...] --command "make sim"
#                                      [--crosscheck CROSSCHECK.tcl ...]
#                                      [--sens SENS.tcl ... --sens-plot PNG [--sens-crosscheck SENSX.tcl ...]] > table.md
#
# States the command that produced the results, the date (UTC) and the
# netlist(s) they were run on. With --crosscheck (the crosscheck.tcl files
# written by crosscheck_scl.tcl, one per corner of the table) it adds a
# line saying each figure agreed with the independent bench, with its
# tolerances and values, and the toggle rate's bracket check; each such file
# must say PASS, be of the same netlist and have checked exactly the figures
# of the results file of its corner (the toggle rate's bracket included),
# else nothing is written. The toggle search's definition must be the same
# in every results file. A divider (its stimulus has a `sensitivity`
# line) gets the input-sensitivity section of sensitivity_table.tcl, and
# then needs, per corner, --sens (sensitivity_bench.tcl's results.tcl),
# --sens-plot (sensitivity_plot.tcl's picture) and, when --crosscheck is
# given, --sens-crosscheck (crosscheck_sensitivity.tcl's summary); another
# cell takes none of them. Exit 0 on success; 1 when a results or
# cross-check file is missing, garbled, lacks a key or does not fit; 2 on
# bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here scl_lib.tcl]
source [file join $here sensitivity_table.tcl]

# Output is UTF-8 whatever the locale (the text cites the specification with \u00a7).
fconfigure stdout -encoding utf-8

set files {}
set command ""
set xfiles {}
set cell ""
set sfiles {}
set sxfiles {}
set splot ""
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--cell"} {
        if {$i + 1 >= $argc} { puts stderr "write_table: --cell needs a value"; exit 2 }
        set cell [lindex $argv [incr i]]
    } elseif {$a eq "--command"} {
        if {$i + 1 >= $argc} { puts stderr "write_table: --command needs a value"; exit 2 }
        set command [lindex $argv [incr i]]
    } elseif {$a eq "--crosscheck"} {
        if {$i + 1 >= $argc} { puts stderr "write_table: --crosscheck needs a file"; exit 2 }
        lappend xfiles [lindex $argv [incr i]]
    } elseif {$a in {--sens --sens-crosscheck --sens-plot}} {
        if {$i + 1 >= $argc} { puts stderr "write_table: $a needs a file"; exit 2 }
        set v [lindex $argv [incr i]]
        switch -- $a {
            --sens { lappend sfiles $v }
            --sens-crosscheck { lappend sxfiles $v }
            --sens-plot {
                if {$splot ne ""} { puts stderr "write_table: --sens-plot given twice"; exit 2 }
                set splot $v
            }
        }
    } elseif {[string match --* $a]} {
        puts stderr "write_table: unknown option '$a'"
        exit 2
    } else {
        lappend files $a
    }
}
if {![llength $files] || $command eq "" || $cell eq ""} {
    puts stderr "usage: tclsh flow/sim/write_scl_table.tcl --cell CELL RESULTS.tcl \[RESULTS.tcl ...\] --command COMMAND \[--crosscheck CROSSCHECK.tcl ...\]"
    exit 2
}
if {[catch {
    lassign [::wsd::sim::output_pair $cell] qname qnname
    set stim [::wsd::sim::stimulus $cell]
} msg]} {
    puts stderr "write_table: FAIL: $msg"
    exit 1
}

if {[catch {::wsd::sim::load_limits} limits]} {
    puts stderr "write_table: FAIL: $limits"
    exit 1
}
set swing_min [dict get $limits scl_swing min_V]

set rows {}
set netlists {}
foreach path $files {
    if {[catch {::wsd::sim::read_results $path} r]} {
        puts stderr "write_table: FAIL: $r"
        exit 1
    }
    if {[dict get $r cell] ne $cell} {
        puts stderr "write_table: FAIL: $path holds results of [dict get $r cell], not $cell"
        exit 1
    }
    set corner [dict get $r corner]
    if {[dict exists $rows $corner]} {
        puts stderr "write_table: FAIL: two results files for corner $corner"
        exit 1
    }
    dict set rows $corner $r
    set n [::wsd::sim::project_path [dict get $r netlist]]
    if {$n ni $netlists} { lappend netlists $n }
}

# Cross-check summaries: one PASS per corner of the table, of the same
# netlist, that checked exactly this results file's figures.
proc xc_fail {msg} {
    puts stderr "write_table: FAIL: cross-check: $msg"
    exit 1
}
set xc {}
set xc_tol ""
set xc_toggle_tol ""
foreach path $xfiles {
    if {![file readable $path]} { xc_fail "file missing or unreadable: $path" }
    set f [open $path r]; set d [read $f]; close $f
    if {[catch {dict size $d}]} { xc_fail "$path: not a Tcl dict (garbled)" }
    set st [expr {[dict exists $d status] ? "'[dict get $d status]'" : "missing"}]
    if {$st ne "'PASS'"} { xc_fail "$path: status $st, not PASS" }
    foreach k {corner netlist tolerances measured checked} {
        if {![dict exists $d $k]} { xc_fail "$path: lacks '$k'" }
    }
    set corner [dict get $d corner]
    if {![dict exists $rows $corner]} { xc_fail "$path: corner '$corner' has no results file here" }
    if {[dict exists $xc $corner]} { xc_fail "two cross-check files for corner $corner" }
    set r [dict get $rows $corner]
    if {[file normalize [dict get $d netlist]] ne [file normalize [dict get $r netlist]]} {
        xc_fail "$path: of netlist [dict get $d netlist], the $corner results of [dict get $r netlist]"
    }
    foreach k {swing_V swing_q_V swing_qn_V supply_A delay_rise_s delay_fall_s} {
        foreach part {checked measured} {
            if {[catch {dict get $d $part $k} v] || ![::wsd::sim::is_number $v]} {
                xc_fail "$path: $part $k missing or not a number"
            }
        }
        if {[dict get $d checked $k] != [dict get $r $k]} {
            xc_fail "$path: checked $k [dict get $d checked $k], the $corner results state [dict get $r $k] (stale cross-check?)"
        }
    }
    foreach k {fmax_Hz fmax_fail_Hz} {
        if {[catch {dict get $d checked $k} v] || ![::wsd::sim::is_number $v]} {
            xc_fail "$path: checked $k missing or not a number"
        }
        if {$v != [dict get $r $k]} {
            xc_fail "$path: checked $k $v, the $corner results state [dict get $r $k] (stale cross-check?)"
        }
    }
    # The toggle bracket: passed below fmax, failed above the failing frequency.
    foreach {point want} {below 1 above 0 at_fmax {} at_fail {}} {
        foreach k {pass ratio} {
            if {[catch {dict get $d toggle verdicts $point $k} v] || ![::wsd::sim::is_number $v]} {
                xc_fail "$path: toggle verdict $point $k missing or not a number"
            }
        }
        if {[catch {dict get $d toggle points $point} v] || ![::wsd::sim::is_number $v]} {
            xc_fail "$path: toggle point $point missing or not a number"
        }
        if {$want ne "" && [dict get $d toggle verdicts $point pass] != $want} {
            xc_fail "$path: toggle bracket $point [expr {$want ? "did not pass" : "did not fail"}]"
        }
    }
    foreach k {swing_rel supply_rel delay_rel delay_abs_s} {
        if {[catch {dict get $d tolerances $k} v] || ![::wsd::sim::is_number $v]} {
            xc_fail "$path: tolerance $k missing or not a number"
        }
    }
    if {[catch {dict get $d toggle tol_rel} v] || ![::wsd::sim::is_number $v]} {
        xc_fail "$path: toggle tol_rel missing or not a number"
    }
    if {$xc_tol ne "" && [dict get $d toggle tol_rel] != $xc_toggle_tol} { xc_fail "$path: toggle tolerances differ between corners" }
    set xc_toggle_tol [dict get $d toggle tol_rel]
    if {$xc_tol ne "" && [dict get $d tolerances] ne $xc_tol} { xc_fail "$path: tolerances differ between corners" }
    set xc_tol [dict get $d tolerances]
    dict set xc $corner $d
}
if {[llength $xfiles]} {
    foreach c [dict keys $rows] {
        if {![dict exists $xc $c]} { xc_fail "no cross-check file for corner $c" }
    }
}
# The bias and the tail current error: checked against this results file,
# with the same tolerances at every corner.
set xc_bias_tol ""
dict for {c d} $xc {
    foreach k {vbias_V tail_current_error} {
        foreach part {checked measured} {
            if {[catch {dict get $d $part $k} v] || ![::wsd::sim::is_number $v]} {
                xc_fail "corner $c: $part $k missing or not a number"
            }
        }
        if {[dict get $d checked $k] != [dict get $rows $c $k]} {
            xc_fail "corner $c: checked $k [dict get $d checked $k], the results state [dict get $rows $c $k] (stale cross-check?)"
        }
    }
    foreach k {vbias_abs_V tail_error_abs} {
        if {[catch {dict get $d bias_check $k} v] || ![::wsd::sim::is_number $v]} {
            xc_fail "corner $c: bias_check $k missing or not a number"
        }
    }
    if {$xc_bias_tol ne "" && [dict get $d bias_check] ne $xc_bias_tol} { xc_fail "corner $c: bias tolerances differ between corners" }
    set xc_bias_tol [dict get $d bias_check]
}

# Table corners first, in limits.tcl's order, then any others.
set order {}
foreach c [dict get $limits scl_table_corners] {
    if {[dict exists $rows $c]} { lappend order $c }
}
foreach c [lsort [dict keys $rows]] {
    if {$c ni $order} { lappend order $c }
}

# The divider's sensitivity section: every input checked before any output.
set senstext ""
if {[catch {
    set sensdata [::wsd::senstable::load $cell $stim $rows $sfiles $sxfiles $splot [llength $xfiles]]
    if {[dict size $sensdata]} { set senstext [::wsd::senstable::section $cell $order $sensdata] }
} msg]} {
    puts stderr "write_table: FAIL: $msg"
    exit 1
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts "## $cell: ngspice bench results"
puts ""
puts "Command: `$command`; table written $date (UTC)."
if {[llength $netlists] == 1} {
    puts "Netlist: `[lindex $netlists 0]`."
} else {
    puts "Netlists: [join [lmap n $netlists {string cat `$n`}] {, }]."
}
# Bench conditions as each results file records them.
proc recorded {rows key scale unit} {
    set vals {}
    dict for {c r} $rows {
        set v [expr {[dict exists $r $key] ? [format %.4g [expr {[dict get $r $key] * $scale}]] : "not recorded"}]
        if {$v ni $vals} { lappend vals $v }
    }
    return [join [lmap v $vals {expr {$v eq "not recorded" ? $v : "$v $unit"}}] " / "]
}
# The bias as the results record it (scl_bench's bias.sp), one text for
# the whole table: the replica and the VBIAS solved at each corner.
proc bias_text {rows order ib} {
    set form ""
    set vb {}
    foreach c $order {
        set r [dict get $rows $c]
        if {[catch {dict get $r bias_replica form} f] || [catch {dict get $r bias_replica drain_V} d]} {
            puts stderr "write_table: FAIL: $c: bias_replica lacks its form or drain_V"
            exit 1
        }
        set below [format %.4f [expr {[dict get $r vdd_V] - $d}]]
        if {$form ne "" && [list $f $below] ne $form} {
            puts stderr "write_table: FAIL: the bias replicas of the corners differ ($form / $f $below)"
            exit 1
        }
        set form [list $f $below]
        lappend vb [format "%s %.4f V" $c [dict get $r vbias_V]]
    }
    lassign $form f below
    set solved "solved by an operating point at each corner (VBIAS [join $vb {, }]) and driven from an ideal source in every other deck"
    if {[string match "diode-connected *" $f]} {
        return "VBIAS from I_B $ib into a $f, the tail, $solved"
    }
    return [format "VBIAS from a replica of the current path %s carrying I_B %s, its gates but the tail's at the CML high level and its top drain held at the design low output level (VDD - %.2f V at each corner) by a bounded amplifier on VBIAS, %s" \
        [join [lrange $f 1 end] " -> "] $ib $below $solved]
}
puts [format "Bench: %s; CML inputs (common mode VDD - %.2f V, %.2f V per side); rated load %s on each of %s and %s (whetstone-div specification, \u00a74; cells/%s/cell.tcl)." \
    [bias_text $rows $order [recorded $rows ib_A 1e6 uA]] \
    [dict get $limits scl_input cm_below_vdd_V] [dict get $limits scl_input amplitude_per_side_V] \
    [recorded $rows load_F 1e15 fF] $qname $qnname $cell]
foreach c $order {
    set r [dict get $rows $c]
    if {[dict exists $r floating_nodes] && [llength [dict get $r floating_nodes]]} {
        puts "Nodes joined only by capacitance, tied to ground by 1 TOhm in the $c run: [join [dict get $r floating_nodes] {, }]."
    }
}
# The toggle search's definition, one for the whole table.
set search ""
foreach c $order {
    set sd [dict get $rows $c fmax_search]
    if {[catch {dict size $sd}]} { puts stderr "write_table: FAIL: $c: fmax_search is not a dict"; exit 1 }
    foreach k {lo_Hz hi_Hz steps warmup_periods count_periods steps_per_period amplitude_ratio_min} {
        if {![dict exists $sd $k] || ![::wsd::sim::is_number [dict get $sd $k]]} {
            puts stderr "write_table: FAIL: $c: fmax_search lacks a numeric $k"
            exit 1
        }
    }
    if {$search ne "" && $sd ne $search} {
        puts stderr "write_table: FAIL: the toggle searches of the corners differ ($search / $sd)"
        exit 1
    }
    set search $sd
}

puts ""
puts "| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | tail current error (%) | clock-to-output, $qname rising (ps) | clock-to-output, $qname falling (ps) | maximum toggle rate (GHz) |"
puts "|---|---|---|---|---|---|---|---|"
foreach c $order {
    set r [dict get $rows $c]
    set lim [expr {[dict exists $swing_min $c] ? ">= [dict get $swing_min $c]" : "none stated"}]
    puts [format "| %s | %.3f | %s | %.1f | %+.1f | %.1f | %.1f | %.2f |" $c [dict get $r swing_V] $lim \
        [expr {[dict get $r supply_A] * 1e6}] [expr {100.0 * [dict get $r tail_current_error]}] \
        [expr {[dict get $r delay_rise_s] * 1e12}] [expr {[dict get $r delay_fall_s] * 1e12}] \
        [expr {[dict get $r fmax_Hz] / 1e9}]]
}
set fails {}
foreach c $order {
    set r [dict get $rows $c]
    set fr [dict get $r fmax_fail_run]
    lappend fails [format "%s at %.3f GHz (%s; amplitude %.2f %% of DC; %.2f %% at the rate in the table)" $c \
        [expr {[dict get $r fmax_fail_Hz] / 1e9}] [expr {[dict exists $fr why] && [dict get $fr why] ne "" ? [dict get $fr why] : "no reason recorded"}] \
        [expr {100.0 * [dict get $fr ratio]}] [expr {100.0 * [dict get $r fmax_amplitude_ratio]}]]
}
puts ""
set ntails {}
foreach c $order {
    set n [expr {[dict exists $rows $c tail_count] ? [dict get $rows $c tail_count] : "?"}]
    if {$n ni $ntails} { lappend ntails $n }
}
puts [format "Tail current error: each static state's supply current over the %s device(s) on the bias port, against I_B (tail / I_B - 1), the larger in magnitude of the two states." [join $ntails /]]
puts ""
set ninst [dict size [dict get $stim rate_instances]]
set circuit [expr {$ninst == 1 ? "the cell itself" : "$ninst copies of the cell wired as a divide-by-2"}]
if {![dict exists $search divide_hysteresis_dc]} {
    puts stderr "write_table: FAIL: the toggle search names no divide_hysteresis_dc (results of the bench before §4 version 3)"
    exit 1
}
puts [format "Maximum toggle rate (whetstone-div specification, \u00a74, version 3): the highest frequency of a sine clock at which %s (cells/%s/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; %d warm-up periods, then %d counted input periods, each from a rising clock crossing (where the model's output changes) to the next; time step a %dth of the period. Divides correctly (\u00a74, version 3): in every counted period V(%s) - V(%s) crosses zero exactly where and in the direction the Verilog model's output changes on the same circuit and clock (one crossing a period, alternating), crossings counted with a hysteresis of %g %% of the corner's DC differential value (the larger of its two static states; the band half of it each side of zero), and the amplitude, the least over the output's half-periods of the peak |V(%s) - V(%s)| within each, is at least %g %% of that DC value. Found by bisection between %g and %g GHz in %d steps (resolution %.3g MHz); the step above it failed: %s. The output sampled once a period at the clock's minimum (a fixed-phase reading, reported in the results, not judged) is not the verdict." \
    $circuit $cell [dict get $search warmup_periods] [dict get $search count_periods] \
    [dict get $search steps_per_period] $qname $qnname [expr {100 * [dict get $search divide_hysteresis_dc]}] \
    $qname $qnname [expr {100 * [dict get $search amplitude_ratio_min]}] \
    [expr {[dict get $search lo_Hz] / 1e9}] [expr {[dict get $search hi_Hz] / 1e9}] [dict get $search steps] \
    [expr {([dict get $search hi_Hz] - [dict get $search lo_Hz]) / pow(2, [dict get $search steps]) / 1e6}] \
    [join $fails "; "]]
if {[llength $xfiles]} {
    set vals {}
    foreach c $order {
        set m [dict get $xc $c measured]
        lappend vals [format "%s swing %.3f V, supply %.1f uA, clock-to-output %.1f / %.1f ps" $c \
            [dict get $m swing_V] [expr {[dict get $m supply_A] * 1e6}] \
            [expr {[dict get $m delay_rise_s] * 1e12}] [expr {[dict get $m delay_fall_s] * 1e12}]]
    }
    set tvals {}
    set strict {}
    foreach c $order {
        set t [dict get $xc $c toggle]
        lappend tvals [format "passes at %.3f GHz (amplitude %.1f %% of DC), fails at %.3f GHz (%.1f %%)" \
            [expr {[dict get $t points below] / 1e9}] [expr {100.0 * [dict get $t verdicts below ratio]}] \
            [expr {[dict get $t points above] / 1e9}] [expr {100.0 * [dict get $t verdicts above ratio]}]]
        lappend strict [format "%s %s at the rate in the table (%.2f %%) and %s at the failing frequency (%.2f %%)" $c \
            [expr {[dict get $t verdicts at_fmax pass] ? "passed" : "failed"}] [expr {100.0 * [dict get $t verdicts at_fmax ratio]}] \
            [expr {[dict get $t verdicts at_fail pass] ? "passed" : "failed"}] [expr {100.0 * [dict get $t verdicts at_fail ratio]}]]
    }
    puts ""
    puts [format "Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 %% crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within %g %% (swing), %g %% (supply current), %g %% or %g ps, whichever is larger (clock-to-output) and %g %% (maximum toggle rate: passes at the table's rate less %g %%, fails at the failing frequency plus %g %%, the table's bracket at most %g %% wide). Its values: %s." \
        [expr {100 * [dict get $xc_tol swing_rel]}] [expr {100 * [dict get $xc_tol supply_rel]}] \
        [expr {100 * [dict get $xc_tol delay_rel]}] [expr {[dict get $xc_tol delay_abs_s] * 1e12}] \
        [expr {100 * $xc_toggle_tol}] [expr {100 * $xc_toggle_tol}] [expr {100 * $xc_toggle_tol}] [expr {100 * $xc_toggle_tol}] \
        [join [lmap v $vals t $tvals {string cat $v ", toggle rate " $t}] "; "]]
    puts [format "Its toggle bench has its own deck, sources (behavioural cosine sources), time step, a VBIAS source per point, expected bits from its own pattern rather than the model, and the output starting in the other state; it judges by the same judge of \u00a74's \"divides correctly\" (flow/sim/scl_lib.tcl: divide_events, divide_verdict). At the table's bracket itself (information only, not gated): %s." \
        [join $strict "; "]]
    set bvals {}
    foreach c $order {
        set m [dict get $xc $c measured]
        lappend bvals [format "%s VBIAS %.4f V, tail current error %+.2f %%" $c [dict get $m vbias_V] [expr {100.0 * [dict get $m tail_current_error]}]]
    }
    set bc [dict get $xc [lindex $order 0] bias_check]
    puts [format "Its bias is its own: VBIAS where a DC sweep of the tail's gate over its copy of the replica path (top drain on a source at the design low output level) carries I_B, interpolated, and agreed with the bench's within %g mV; the tail current error from its own supply currents agreed within %g percentage point(s). Its values: %s." \
        [expr {1e3 * [dict get $bc vbias_abs_V]}] [expr {100 * [dict get $bc tail_error_abs]}] [join $bvals "; "]]
    # Say where the comparison cannot tell rise from fall.
    set blind {}
    foreach c $order {
        set o [expr {[dict exists $xc $c order] ? [dict get $xc $c order] : {}}]
        if {[lindex $o 0] ne "PASS"} { lappend blind $c }
    }
    if {[llength $blind]} {
        puts "At [join $blind {, }] the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped."
    }
}
puts -nonewline $senstext
exit 0
