# Gate on an SCL cell's bench results (whetstone-div specification, §4
# swing, §8.3: ngspice matches the Verilog model at typ and slow; SCL cells
# reach the stated swing).
#
#   tclsh flow/sim/check_scl.tcl --cell CELL RESULTS.tcl [RESULTS.tcl ...] [--model MODEL.v]
#
# For each results file (written by scl_bench.tcl): the file reads as a
# dict with every key and numeric value, of CELL; its corner is one of
# config/limits.tcl; its samples equal those of the Verilog model (default
# cells/CELL/CELL.v, run in Icarus Verilog on the sequence and sample times
# stored in the file); its swing is at least the corner's limit in
# limits.tcl; its clock-to-output delays lie between 0 and half a clock
# period and its supply current is positive; its swing clears that limit by
# scl_swing_margin_V of config/targets.tcl and its tail current error (each
# static state's supply current over the tails, against I_B, the larger in
# magnitude) is within scl_tail_current_error_max of config/targets.tcl
# (project targets of the SCL speed issue, not limits of the specification);
# its maximum toggle rate is positive with a failing frequency one search step above it, the stored
# run at fmax (the rate circuit of the cell's stimulus at that frequency)
# passes again when judged here (its bits against the model run on that
# circuit, its least amplitude against 50 % of the DC differential from
# its stored DC levels, the ratio as stated) and the stored run at the
# failing frequency fails. No limit applies to the toggle rate's value
# here (§7 sets the prescalers' input rate, not a cell's). Then every
# corner of scl_table_corners must be present exactly once.
# Prints one "PASS ..." or "FAIL ..." line per check and a closing count.
# Exit 0 when all pass, 1 on any failure, 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here scl_lib.tcl]

# Output is UTF-8 whatever the locale (the text cites the specification with \u00a7).
fconfigure stdout -encoding utf-8

set files {}
set model ""
set cell ""
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a in {--model --cell}} {
        if {$i + 1 >= $argc} { puts stderr "check_scl: $a needs a value"; exit 2 }
        set [string range $a 2 end] [lindex $argv [incr i]]
    } elseif {[string match --* $a]} {
        puts stderr "check_scl: unknown option '$a'"
        exit 2
    } else {
        lappend files $a
    }
}
if {![llength $files] || $cell eq ""} {
    puts stderr "usage: tclsh flow/sim/check_scl.tcl --cell CELL RESULTS.tcl \[RESULTS.tcl ...\] \[--model MODEL.v\]"
    exit 2
}
if {[catch {::wsd::sim::stimulus $cell} stim]} {
    puts "FAIL cell $cell: $stim"
    puts "check_scl: 1 checks, 1 failed"
    exit 1
}
if {$model eq ""} { set model [file join [::wsd::cell::folder $cell] $cell.v] }
lassign [::wsd::sim::output_pair $cell] qname qnname

set ::checks 0
set ::failed 0
proc report {ok what detail} {
    incr ::checks
    if {$ok} {
        puts "PASS $what: $detail"
    } else {
        incr ::failed
        puts "FAIL $what: $detail"
    }
}

# The model in Icarus Verilog (scl_lib.tcl), in a run folder of its own.
proc model_dir {} { return [file join $::wsd::root build sim model_runs [pid]-[incr ::model_run]] }
proc model_samples {cell model stim times} {
    return [dict get [::wsd::sim::sequence_model $cell $model $stim $times [model_dir]] samples]
}

# A toggle run record of the results (fmax_pass_run or fmax_fail_run) at
# frequency F: it must be the rate circuit's run at F (scl_lib.tcl). Returns
# its verdict re-judged by scl_lib's divide_verdict from the crossings and
# half-period peaks it records, against the model's bits on the cell's
# rate circuit and the DC differential DC_DIFF, with the fixed-phase
# reading recomputed from its samples; raises an error naming what does
# not fit.
proc toggle_record_verdict {cell stim rec f model dc_diff} {
    if {[catch {dict size $rec}]} { error "not a dict" }
    foreach k {f_Hz sample_times samples sample_vdiff_V ratio events} {
        if {![dict exists $rec $k]} { error "lacks '$k'" }
    }
    if {![::wsd::sim::is_number [dict get $rec f_Hz]] || abs([dict get $rec f_Hz] - $f) > 1e-9 * $f} {
        error "run at [dict get $rec f_Hz] Hz, not at the stated $f Hz"
    }
    set want [::wsd::sim::toggle_stimulus $f]
    set times [dict get $rec sample_times]
    set want_times [dict get $want sample_times]
    if {[llength $times] != [llength $want_times]} {
        error "[llength $times] sample times, the rate bench takes [llength $want_times]"
    }
    foreach t $times w $want_times {
        if {![::wsd::sim::is_number $t] || abs($t - $w) > 1e-6 * [dict get $want period_s]} {
            error "sample time $t s is not the rate bench's ($w s)"
        }
    }
    set samples [dict get $rec samples]
    set vdiff [dict get $rec sample_vdiff_V]
    foreach s $samples v $vdiff {
        if {$s ni {0 1}} { error "sample '$s' is not 0 or 1" }
        if {![::wsd::sim::is_number $v]} { error "sample voltage '$v' is not a number" }
        if {($v > 0) != $s} { error "sample bit $s does not match its voltage $v V" }
    }
    set ev [dict get $rec events]
    set windows [dict get $want windows]
    foreach c [dict get $ev crossings] {
        lassign $c t dir
        if {![::wsd::sim::is_number $t] || $dir ni {rise fall} || $t < [lindex $windows 0 0] || $t >= [lindex $windows end 1]} {
            error "crossing '$c' is not {t rise|fall} within the counted periods"
        }
    }
    set expected [dict get [::wsd::sim::toggle_model $cell $model [dict get $stim rate_instances] $f [model_dir]] samples]
    set v [::wsd::sim::divide_verdict $ev $windows $expected $dc_diff]
    return [dict merge $v [::wsd::sim::phase_reading $samples $expected $vdiff]]
}

# The toggle checks of one results dict R: the bracket, the run at fmax
# (must pass, ratio as stated) and the run just above it (must fail).
proc toggle_checks {cell stim r corner model} {
    set f [dict get $r fmax_Hz]
    set ff [dict get $r fmax_fail_Hz]
    set res [dict get $r fmax_resolution_Hz]
    set ghz [format "%.4f GHz passes, %.4f GHz fails" [expr {$f / 1e9}] [expr {$ff / 1e9}]]
    set search [dict get $r fmax_search]
    if {[catch {dict get $search lo_Hz} lo] || [catch {dict get $search hi_Hz} hi]
            || ![::wsd::sim::is_number $lo] || ![::wsd::sim::is_number $hi]} {
        report 0 "toggle bracket $corner" "fmax_search lacks numeric lo_Hz and hi_Hz"
    } elseif {!($f > 0 && $res > 0 && $ff > $f && $ff - $f <= $res * (1 + 1e-9) && $f >= $lo && $ff <= $hi)} {
        report 0 "toggle bracket $corner" "$ghz: not a positive fmax with a failing frequency one step ([format %.4g [expr {$res / 1e6}]] MHz) above it inside the searched [format %.4g [expr {$lo / 1e9}]] .. [format %.4g [expr {$hi / 1e9}]] GHz"
    } else {
        report 1 "toggle bracket $corner" "$ghz (resolution [format %.3g [expr {$res / 1e6}]] MHz, searched [format %.4g [expr {$lo / 1e9}]] .. [format %.4g [expr {$hi / 1e9}]] GHz)"
    }
    if {[catch {::wsd::sim::dc_differential [dict get $r dc_levels_V]} dc]} {
        report 0 "toggle at fmax $corner" "dc_levels_V: $dc"
        report 0 "toggle above fmax $corner" "dc_levels_V: $dc"
        return
    }
    set min [::wsd::sim::amplitude_ratio_min]
    foreach {key freq want label} [list fmax_pass_run $f 1 "toggle at fmax" fmax_fail_run $ff 0 "toggle above fmax"] {
        if {[catch {toggle_record_verdict $cell $stim [dict get $r $key] $freq $model $dc} v]} {
            report 0 "$label $corner" "$key: $v"
            continue
        }
        set text [format "%.4f GHz: %d of %d counted periods wrong against %s, amplitude (least half-period peak) %.2f %% of the DC differential %.4f V (pass needs none and >= %g %%)%s" \
            [expr {$freq / 1e9}] [dict get $v periods_wrong] [llength [dict get [::wsd::sim::toggle_stimulus $freq] windows]] \
            [::wsd::sim::project_path $model] [expr {100.0 * [dict get $v ratio]}] $dc [expr {100 * $min}] \
            [expr {[dict get $v why] ne "" ? "; [dict get $v why]" : ""}]]
        if {$want && abs([dict get $v ratio] - [dict get $r fmax_amplitude_ratio]) > 2e-4} {
            report 0 "$label $corner" "$text; the results state a ratio of [dict get $r fmax_amplitude_ratio]"
        } else {
            report [expr {[dict get $v pass] == $want}] "$label $corner" "$text, must [expr {$want ? "pass" : "fail"}]"
        }
    }
}

if {[catch {::wsd::sim::load_limits} limits]} {
    report 0 "limits" $limits
    puts "check_scl: $::checks checks, $::failed failed"
    exit 1
}
set corners [dict get $limits corners]
set swing_min [dict get $limits scl_swing min_V]
# The tail current's target; unreadable, every corner's tail check fails.
if {[catch {
    set targets [::wsd::sim::load_targets]
    set tail_max [dict get $targets scl_tail_current_error_max]
    set tail_source [dict get $targets scl_tail_current_error_max_source]
    if {![::wsd::sim::is_number $tail_max] || $tail_max <= 0} { error "scl_tail_current_error_max '$tail_max' is not a positive number" }
} tail_msg]} {
    set tail_max ""
}
# The swing margin's target (above §4's limit); unreadable, every corner's
# margin check fails.
if {[catch {
    set margin [dict get [::wsd::sim::load_targets] scl_swing_margin_V]
    set margin_source [dict get [::wsd::sim::load_targets] scl_swing_margin_V_source]
    if {![::wsd::sim::is_number $margin] || $margin < 0} { error "scl_swing_margin_V '$margin' is not a number >= 0" }
} margin_msg]} {
    set margin ""
}
set seen {}

foreach path $files {
    set label [::wsd::sim::project_path $path]
    if {[catch {::wsd::sim::read_results $path} r]} {
        report 0 "read $label" $r
        continue
    }
    report 1 "read $label" "all [llength $::wsd::sim::required_keys] keys present, values numeric"
    if {[dict get $r cell] ne $cell} {
        report 0 "cell $label" "results of '[dict get $r cell]', not of $cell"
        continue
    }
    set corner [dict get $r corner]
    if {![dict exists $corners $corner]} {
        report 0 "corner $label" "'$corner' is not a corner of config/limits.tcl"
        continue
    }
    dict lappend seen $corner $label

    # Samples against the model at the same times, on the same stimulus.
    set times [dict get $r sample_times]
    set spice [dict get $r samples]
    if {[catch {model_samples $cell $model [dict get $r stimulus] $times} msim]} {
        report 0 "samples $corner" "model not run: $msim"
    } else {
        set diffs {}
        set k 0
        foreach s $spice m $msim t $times {
            if {$s != $m} { lappend diffs "#$k at [format %.4g $t] s: ngspice $s, model $m" }
            incr k
        }
        if {[llength $diffs]} {
            report 0 "samples $corner" "[llength $diffs] of [llength $spice] differ from [::wsd::sim::project_path $model]: [join [lrange $diffs 0 7] {; }]"
        } else {
            report 1 "samples $corner" "[llength $spice] samples equal [::wsd::sim::project_path $model]"
        }
    }

    # Swing against §4.
    # The least of the stated swing and the two single-ended ones counts.
    set swing [::wsd::sim::gated_swing $r]
    if {![dict exists $swing_min $corner]} {
        puts "INFO swing $corner: [format %.4f $swing] V; limits.tcl states no swing limit for this corner (\u00a74 names [dict keys $swing_min]); not gated"
    } else {
        set lim [dict get $swing_min $corner]
        report [expr {$swing >= $lim}] "swing $corner" \
            "[format %.4f $swing] V ($qname [dict get $r swing_q_V], $qnname [dict get $r swing_qn_V]) against >= $lim V (whetstone-div specification, \u00a74)"
        # and the project's margin above that limit (config/targets.tcl)
        if {$margin eq ""} {
            report 0 "swing margin $corner" "config/targets.tcl: $margin_msg"
        } else {
            report [expr {$swing >= $lim + $margin - 1e-12}] "swing margin $corner" \
                "[format %.4f $swing] V against >= [format %.3f [expr {$lim + $margin}]] V, \u00a74's $lim V plus $margin V (config/targets.tcl: $margin_source)"
        }
    }

    # Plausibility of the measures: a clock-to-output delay outside
    # (0, T/2) means the measure caught the wrong crossing.
    set half [expr {[dict get $r stimulus period_s] / 2.0}]
    foreach kind {rise fall} {
        set t [dict get $r delay_${kind}_s]
        report [expr {$t > 0 && $t < $half}] "clock-to-output $kind $corner" \
            "[format %.2f [expr {$t * 1e12}]] ps, expected within (0, [format %.0f [expr {$half * 1e12}]]) ps"
    }
    set i [dict get $r supply_A]
    report [expr {$i > 0}] "supply $corner" "[format %.1f [expr {$i * 1e6}]] uA drawn from VDD"

    # Tail current against the project's target (config/targets.tcl).
    set e [dict get $r tail_current_error]
    if {$tail_max eq ""} {
        report 0 "tail current $corner" "config/targets.tcl: $tail_msg"
    } else {
        set ntails [expr {[dict exists $r tail_count] ? [dict get $r tail_count] : "?"}]
        report [expr {abs($e) <= $tail_max}] "tail current $corner" [format \
            "error %+.2f %% of I_B (the supply current of a static state over %s tail(s), the larger in magnitude of the two states) against |error| <= %g %% (config/targets.tcl: %s)" \
            [expr {100.0 * $e}] $ntails [expr {100.0 * $tail_max}] $tail_source]
    }

    # Maximum toggle rate (§4): re-judged from the stored runs.
    toggle_checks $cell $stim $r $corner $model
}

foreach corner [dict get $limits scl_table_corners] {
    if {![dict exists $seen $corner]} {
        report 0 "corner $corner present" "no results file for $corner (limits.tcl scl_table_corners: [dict get $limits scl_table_corners])"
    } elseif {[llength [dict get $seen $corner]] > 1} {
        report 0 "corner $corner present" "more than one results file: [dict get $seen $corner]"
    } else {
        report 1 "corner $corner present" [dict get $seen $corner]
    }
}

puts "check_scl: $cell: $::checks checks, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
