# Gate on wsd_scl_latch bench results (whetstone-div specification, §4 swing,
# §8.3: ngspice matches the Verilog model at typ and slow; SCL cells reach
# the stated swing).
#
#   tclsh flow/sim/check_latch.tcl RESULTS.tcl [RESULTS.tcl ...] [--model MODEL.v]
#
# For each results file (written by latch_sim.tcl): the file reads as a dict
# with every key and numeric value; its corner is one of config/limits.tcl;
# its samples equal those of the Verilog model (default
# cells/wsd_scl_latch/wsd_scl_latch.v, run in Icarus Verilog on the stimulus
# and sample times stored in the file); its swing is at least the corner's
# limit in limits.tcl; its clock-to-Q delays lie between 0 and half a clock
# period and its supply current is positive. Then every corner of
# scl_table_corners must be present exactly once.
# Prints one "PASS ..." or "FAIL ..." line per check and a closing count.
# Exit 0 when all pass, 1 on any failure, 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here sim_lib.tcl]

# Output is UTF-8 whatever the locale (the text cites the specification with \u00a7).
fconfigure stdout -encoding utf-8

set files {}
set model [file join $::wsd::root cells wsd_scl_latch wsd_scl_latch.v]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--model"} {
        if {$i + 1 >= $argc} { puts stderr "check_latch: --model needs a file"; exit 2 }
        set model [lindex $argv [incr i]]
    } elseif {[string match --* $a]} {
        puts stderr "check_latch: unknown option '$a'"
        exit 2
    } else {
        lappend files $a
    }
}
if {![llength $files]} {
    puts stderr "usage: tclsh flow/sim/check_latch.tcl RESULTS.tcl \[RESULTS.tcl ...\] \[--model MODEL.v\]"
    exit 2
}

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

# Runs the model on the stimulus in Icarus Verilog; returns the list of Q
# senses at the sample times, or raises an error naming what went wrong.
proc model_samples {model stim times} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool not found on PATH" }
    }
    if {![file readable $model]} { error "model file missing: $model" }
    set tb [::wsd::sim::verilog_tb $stim $times]
    set dir [file join $::wsd::root build sim model_runs [pid]-[incr ::model_run]]
    file mkdir $dir
    set f [open [file join $dir tb.v] w]; puts -nonewline $f $tb; close $f
    set rc [catch {
        exec iverilog -g2012 -o [file join $dir tb.vvp] [file join $dir tb.v] [file normalize $model] 2>@1
    } out]
    if {$rc} { file delete -force $dir; error "iverilog failed: [string trim $out]" }
    set rc [catch {exec vvp -n [file join $dir tb.vvp] 2>@1} out]
    file delete -force $dir
    if {$rc} { error "vvp failed: [string trim $out]" }
    set got {}
    set done 0
    foreach line [split $out \n] {
        if {[regexp {^SAMPLE (\d+) (\S+) (\S+)$} $line -> i q qn]} {
            if {$i != [llength $got]} { error "model sample $i out of order" }
            if {!(($q eq "1" && $qn eq "0") || ($q eq "0" && $qn eq "1"))} {
                error "model output at sample $i is Q=$q QN=$qn, not a valid differential level"
            }
            lappend got $q
        } elseif {$line eq "TB_DONE"} {
            set done 1
        }
    }
    if {!$done} { error "model testbench did not finish: [string range $out 0 300]" }
    if {[llength $got] != [llength $times]} {
        error "model gave [llength $got] samples for [llength $times] sample times"
    }
    return $got
}

if {[catch {::wsd::sim::load_limits} limits]} {
    report 0 "limits" $limits
    puts "check_latch: $::checks checks, $::failed failed"
    exit 1
}
set corners [dict get $limits corners]
set swing_min [dict get $limits scl_swing min_V]
set seen {}

foreach path $files {
    set label [::wsd::sim::project_path $path]
    if {[catch {::wsd::sim::read_results $path} r]} {
        report 0 "read $label" $r
        continue
    }
    report 1 "read $label" "all [llength $::wsd::sim::required_keys] keys present, values numeric"
    set corner [dict get $r corner]
    if {![dict exists $corners $corner]} {
        report 0 "corner $label" "'$corner' is not a corner of config/limits.tcl"
        continue
    }
    dict lappend seen $corner $label

    # Samples against the model at the same times, on the same stimulus.
    set times [dict get $r sample_times]
    set spice [dict get $r samples]
    if {[catch {model_samples $model [dict get $r stimulus] $times} msim]} {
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
            "[format %.4f $swing] V (Q [dict get $r swing_q_V], QN [dict get $r swing_qn_V]) against >= $lim V (whetstone-div specification, \u00a74)"
    }

    # Plausibility of the measures: a clock-to-Q outside (0, T/2) means the
    # measure caught the wrong crossing.
    set half [expr {[dict get $r stimulus period_s] / 2.0}]
    foreach kind {rise fall} {
        set t [dict get $r tclkq_${kind}_s]
        report [expr {$t > 0 && $t < $half}] "clock-to-Q $kind $corner" \
            "[format %.2f [expr {$t * 1e12}]] ps, expected within (0, [format %.0f [expr {$half * 1e12}]]) ps"
    }
    set i [dict get $r supply_A]
    report [expr {$i > 0}] "supply $corner" "[format %.1f [expr {$i * 1e6}]] uA drawn from VDD"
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

puts "check_latch: $::checks checks, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
