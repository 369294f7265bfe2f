# ngspice bench of a divider's input sensitivity and self-oscillation at one
# corner (whetstone-div specification, §4), from the cell's
# description, its stimulus (the `sensitivity` and `rate_instance` lines of
# cells/<cell>/stimulus.tcl) and the corner's results of scl_bench.tcl.
#
#   tclsh flow/sim/sensitivity_bench.tcl --cell CELL --netlist NETLIST --corner CORNER
#        --rundir DIR --sim-results RESULTS.tcl [--params P] [--model M.v]
#        [--frequencies-GHz 'F ...'] [--steps N] [--deck-only]
#
# RESULTS.tcl is scl_bench's results of the same cell, netlist and corner:
# its maximum toggle rate cuts the frequency list and is measured too, its
# DC differential is the 50 % reference and its solved VBIAS biases every
# deck here. For each frequency, up to
# that rate, sensitivity_lib.tcl's least_amplitude: one run at the §4
# amplitude (0.20 V per side, config/limits.tcl), then, when it divides, a
# bisection of the stimulus's count of steps in (0, 0.20 V]; a run divides
# by the toggle rate's rule (scl_lib.tcl: the rate circuit, sine clock,
# samples against the Verilog model, least amplitude >= 50 % of DC). Then
# the self-oscillation run (CK = CKN = the common mode). --frequencies-GHz
# and --steps replace the stimulus's list and count (narrowed test runs);
# the results record what ran.
# Writes into DIR: cell.spice, .spiceinit, amp_FF_RR.sp (frequency FF, run
# RR of its search), osc.sp, their logs and outputs, and results.tcl.
# --deck-only writes cell.spice, amp_01_01.sp and osc.sp, runs only the
# Verilog model. Progress is printed by count. Exit 0 on success; 1 on any
# failure (a tool missing or failing, a measure missing or not a number,
# results of another cell, corner or netlist, a cell without a
# `sensitivity` line, a self-oscillation run that neither oscillates
# measurably nor settles); 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here sensitivity_lib.tcl]

proc usage {msg} {
    puts stderr "sensitivity_bench: $msg"
    puts stderr "usage: tclsh flow/sim/sensitivity_bench.tcl --cell CELL --netlist NETLIST --corner CORNER --rundir DIR --sim-results RESULTS.tcl \[--params P\] \[--model M\] \[--frequencies-GHz 'F ...'\] \[--steps N\] \[--deck-only\]"
    exit 2
}
proc die {msg} {
    puts stderr "sensitivity_bench: FAIL: $msg"
    exit 1
}

set opts [dict create params {} deck_only 0]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --cell - --params - --netlist - --corner - --rundir - --sim-results - --model - --frequencies-GHz - --steps {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        --deck-only { dict set opts deck_only 1 }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {cell netlist corner rundir sim-results} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}
if {[dict exists $opts steps] && (![string is integer -strict [dict get $opts steps]] || [dict get $opts steps] < 1)} {
    usage "--steps '[dict get $opts steps]' is not a positive integer"
}
if {[dict exists $opts frequencies-GHz]} {
    set fl [dict get $opts frequencies-GHz]
    if {[catch {llength $fl} n] || $n == 0} { usage "--frequencies-GHz is not a list" }
    foreach f $fl {
        if {![::wsd::sim::is_number $f] || $f <= 0} { usage "--frequencies-GHz: '$f' is not a positive number" }
    }
}

proc write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}
proc ghz {f} { return [format %.4g [expr {$f / 1e9}]] }

proc main {opts} {
    set cell [dict get $opts cell]
    set corner [dict get $opts corner]
    set netlist [file normalize [dict get $opts netlist]]
    set dir [file normalize [dict get $opts rundir]]
    set simres [file normalize [dict get $opts sim-results]]
    set params [::wsd::cell::params $cell [dict get $opts params]]
    set model [file normalize [expr {[dict exists $opts model] ? [dict get $opts model]
        : [file join [::wsd::cell::folder $cell] $cell.v]}]]

    set limits [::wsd::sim::load_limits]
    set c [::wsd::sim::corner_info $limits $corner]
    set vdd [dict get $c vdd]
    lassign [::wsd::sim::cml_levels $limits $vdd] vhi vlo
    set cm [expr {0.5 * ($vhi + $vlo)}]
    set hi [::wsd::sens::amplitude_max]
    set stim [::wsd::sim::stimulus $cell]
    set sens [dict get $stim sensitivity]
    if {![dict size $sens]} {
        fail_plain "cells/$cell/stimulus.tcl has no sensitivity line: $cell has no sensitivity step (dividers only)"
    }
    set listed [dict get $sens frequencies_Hz]
    if {[dict exists $opts frequencies-GHz]} { set listed [lmap f [dict get $opts frequencies-GHz] {expr {$f * 1e9}}] }
    set steps [expr {[dict exists $opts steps] ? [dict get $opts steps] : [dict get $sens steps]}]

    # The corner's toggle-rate results: same cell, corner, netlist, sizing
    # and toggle rule.
    set res [::wsd::sim::read_results $simres]
    if {[dict get $res cell] ne $cell} { fail_plain "$simres holds results of [dict get $res cell], not $cell" }
    if {[dict get $res corner] ne $corner} { fail_plain "$simres holds results of corner [dict get $res corner], not $corner" }
    if {[file normalize [dict get $res netlist]] ne $netlist} {
        fail_plain "$simres holds results of netlist [dict get $res netlist], not $netlist"
    }
    if {[dict get $res params] ne $params} { fail_plain "$simres holds results of sizing '[dict get $res params]', not '$params'" }
    dict for {k v} [::wsd::sim::toggle_definition 0 0 0] {
        if {$k in {lo_Hz hi_Hz steps}} continue
        if {![dict exists $res fmax_search $k] || [dict get $res fmax_search $k] ne $v} {
            fail_plain "$simres: its toggle rate used $k '[expr {[dict exists $res fmax_search $k] ? [dict get $res fmax_search $k] : {}}]', the toggle rule now '$v'"
        }
    }
    set fmax [dict get $res fmax_Hz]
    set dc_diff [::wsd::sim::dc_differential [dict get $res dc_levels_V]]
    set freqs [::wsd::sens::frequencies $listed $fmax]

    # VBIAS: the value the corner's bench solved for its replica path, so
    # that every figure of the table runs on the same bias.
    set bias [::wsd::cell::bias $cell $params]
    if {![dict exists $res vbias_V] || ![::wsd::sim::is_number [dict get $res vbias_V]]} {
        fail_plain "$simres states no solved vbias_V"
    }
    dict set bias vbias_V [dict get $res vbias_V]
    set ctx [dict create cell $cell corner $corner c $c bias $bias load [::wsd::cell::rated_load $cell] \
        stim $stim cm $cm ohi $vdd olo [expr {$vdd - [dict get $limits scl_swing design_V]}] dir $dir model $model]

    if {![file readable $netlist]} { fail_plain "netlist missing or unreadable: $netlist" }
    file mkdir $dir
    # A failed run must not leave an older run's outputs looking valid.
    foreach f [glob -nocomplain -directory $dir -tails results.tcl amp_* osc.* model_*] {
        file delete -force [file join $dir $f]
    }
    set f [open $netlist r]; set text [read $f]; close $f
    set ground [lindex [::wsd::cell::ports_of_use $cell ground] 0]
    if {[catch {::wsd::sim::convert_netlist $text $cell [::wsd::cell::ports $cell] $ground} conv]} {
        fail_plain "netlist $netlist: $conv"
    }
    write_file [file join $dir cell.spice] \
        "* $cell converted for the kit's ngspice models by flow/sim/sensitivity_bench.tcl\n* from $netlist\n[dict get $conv spice]"
    write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/sensitivity_bench.tcl]

    set osc_init [dict get [model_run $ctx $fmax model_osc] init]
    if {[dict get $opts deck_only]} {
        set m [model_run $ctx [lindex $freqs 0] model_amp_01]
        write_file [file join $dir amp_01_01.sp] [::wsd::sens::amplitude_deck $ctx [lindex $freqs 0] $hi [dict get $m init] amp_01_01.wave]
        write_file [file join $dir osc.sp] [::wsd::sens::osc_deck $ctx $fmax $osc_init osc.txt]
        puts "sensitivity_bench: decks written to $dir (--deck-only, nothing simulated)"
        return
    }
    if {[catch {::wsd::sim::ngspice_ready} msg]} { fail_plain $msg }

    set points {}
    set nodiv {}
    set i 0
    foreach fr $freqs {
        incr i
        set tag [format %02d $i]
        set m [model_run $ctx $fr model_amp_$tag]
        set ::run 0
        set s [::wsd::sens::least_amplitude [list amp_simulate $ctx $dc_diff $fr $m $tag] $hi $steps]
        set runs {}
        foreach r [dict get $s runs] {
            lassign $r a v
            lappend runs [list [format %.10g $a] [dict get $v pass] [dict get $v periods_wrong] [format %.4f [dict get $v ratio]]]
        }
        set p [dict create f_Hz $fr divides [dict get $s divides] \
            pass_V [expr {[dict get $s divides] ? [format %.10g [dict get $s pass_V]] : ""}] \
            fail_V [format %.10g [dict get $s fail_V]] resolution_V [format %.10g [dict get $s resolution_V]] runs $runs]
        lappend points $p
        if {[dict get $s divides]} {
            puts [format "sensitivity_bench: %s %s point %d/%d: %s GHz divides down to %.2f mV per side (fails at %.2f mV)" \
                $cell $corner $i [llength $freqs] [ghz $fr] [expr {[dict get $s pass_V] * 1e3}] [expr {[dict get $s fail_V] * 1e3}]]
        } else {
            lappend nodiv $fr
            set v [lindex [dict get $s runs] 0 1]
            puts [format "sensitivity_bench: %s %s point %d/%d: %s GHz does not divide at the §4 amplitude %.3f V (%s)" \
                $cell $corner $i [llength $freqs] [ghz $fr] $hi [::wsd::sim::toggle_describe $v]]
        }
    }

    # Self-oscillation: no input.
    write_file [file join $dir osc.sp] [::wsd::sens::osc_deck $ctx $fmax $osc_init osc.txt]
    ::wsd::sim::run_ngspice $dir osc
    lassign [::wsd::sens::read_wave [file join $dir osc.txt]] ts vs
    set o [::wsd::sens::osc_measure $ts $vs $dc_diff]
    set orec {}
    dict for {k v} $o { dict set orec $k [expr {[::wsd::sim::is_number $v] && ![string is integer -strict $v] ? [format %.6g $v] : $v}] }
    if {[dict get $o oscillates]} {
        puts [format "sensitivity_bench: %s %s self-oscillation: %.4f GHz at the output (%.4f GHz as an input frequency), amplitude %.1f mV (%.1f %% of DC)" \
            $cell $corner [expr {[dict get $o f_Hz] / 1e9}] [expr {2 * [dict get $o f_Hz] / 1e9}] \
            [expr {[dict get $o amplitude_V] * 1e3}] [expr {100 * [dict get $o ratio]}]]
    } else {
        puts [format "sensitivity_bench: %s %s self-oscillation: does not oscillate (V(Q) - V(QN) settles at %.4f V)" \
            $cell $corner [dict get $o final_V]]
    }

    set results [dict create cell $cell params $params corner $corner netlist $netlist sim_results $simres \
        fmax_Hz $fmax dc_diff_V [format %.6g $dc_diff] amplitude_max_V $hi \
        definition [::wsd::sens::definition $listed $steps] \
        frequencies_Hz $freqs points $points no_divide_Hz $nodiv osc $orec \
        vdd_V $vdd temp_C [dict get $c temp] mos [dict get $c mos] res [dict get $c res] cm_V [format %.6g $cm] \
        ib_A [dict get $bias current_A] load_F [dict get $ctx load]]
    ::wsd::sim::write_results [file join $dir results.tcl] $results
    # Read back: what was written passes the reader the plot and table use.
    ::wsd::sens::read_results [file join $dir results.tcl]
    puts "sensitivity_bench: $cell $corner: [llength $freqs] frequencies, [llength $nodiv] do not divide at the §4 amplitude; wrote [file join $dir results.tcl]"
}

proc fail_plain {msg} { return -code error $msg }

# The Verilog model on the rate circuit at F: start state and expected bits.
proc model_run {ctx f name} {
    if {[catch {::wsd::sim::toggle_model [dict get $ctx cell] [dict get $ctx model] \
            [dict get $ctx stim rate_instances] $f [file join [dict get $ctx dir] $name]} r]} {
        fail_plain "model on the rate circuit at $f Hz: $r"
    }
    return $r
}

# One run of the amplitude search at F, A V per side: ngspice on its deck,
# the judge of "divides correctly" (scl_lib's toggle_judge) against the
# model's bits M.
proc amp_simulate {ctx dc_diff f m tag a} {
    set dir [dict get $ctx dir]
    set name [format amp_%s_%02d $tag [incr ::run]]
    write_file [file join $dir $name.sp] [::wsd::sens::amplitude_deck $ctx $f $a [dict get $m init] $name.wave]
    ::wsd::sim::run_ngspice $dir $name
    set wave [::wsd::sim::read_wave [file join $dir $name.wave] qdiff]
    return [::wsd::sim::toggle_judge $wave [::wsd::sim::toggle_stimulus $f] [dict get $m samples] $dc_diff]
}

if {[catch {main $opts} err]} {
    die $err
}
exit 0
