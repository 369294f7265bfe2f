# Writes a row cell's table (markdown, to stdout): its area and width in
# sites from its LEF, then, per corner, the figures of flow/sim/row_bench.tcl
# (whetstone-div specification, §3 and §8.3) and their verdict, and the
# line install_table.tcl needs. A cell without a device has no bench: its
# table says so and gives its area only.
#
#   tclsh flow/sim/write_row_table.tcl --cell CELL --lef CELL.lef [RESULTS.tcl ...] [--xc CROSSCHECK.tcl ...] --command CMD
#
# Each corner's results need the summary of flow/sim/crosscheck_row.tcl
# on them (--xc), status PASS: the figures were re-simulated by a bench of
# their own and agreed.
# Exit 1 (naming why, on stderr) when a results file is missing, garbled,
# of another cell or bench, failed, or repeats a corner; when a cell with
# devices lacks results at a corner of row_sim_corners (config/limits.tcl)
# or a cell without one has results; when the LEF has no SIZE for the cell
# or its width is not a whole number of sites. 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $here row_lib.tcl]

proc usage {msg} {
    puts stderr "write_row_table: $msg"
    puts stderr "usage: tclsh flow/sim/write_row_table.tcl --cell CELL --lef CELL.lef \[RESULTS.tcl ...\] \[--xc CROSSCHECK.tcl ...\] --command CMD"
    exit 2
}

set opts [dict create results {} xc {}]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -glob -- $a {
        --cell - --lef - --command {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        --xc {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict lappend opts xc [lindex $argv [incr i]]
        }
        -* { usage "unknown option '$a'" }
        default { dict lappend opts results $a }
    }
}
foreach k {cell lef command} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}

# SIZE W BY H of MACRO CELL in the LEF at PATH: {w h} in um.
proc lef_size {path cell} {
    if {![file readable $path]} { error "LEF missing or unreadable: $path" }
    set f [open $path r]; set text [read $f]; close $f
    set in 0
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[lindex $tok 0] eq "MACRO"} { set in [expr {[lindex $tok 1] eq $cell}]; continue }
        if {$in && [lindex $tok 0] eq "END" && [lindex $tok 1] eq $cell} break
        if {$in && [lindex $tok 0] eq "SIZE"} {
            if {[llength $tok] < 4 || [lindex $tok 2] ne "BY" || ![::wsd::sim::is_number [lindex $tok 1]]
                    || ![::wsd::sim::is_number [lindex $tok 3]]} {
                error "$path: unparsed SIZE line '[string trim $line]'"
            }
            return [list [lindex $tok 1] [lindex $tok 3]]
        }
    }
    error "$path: no SIZE of MACRO $cell"
}

proc ps {s} { return [format "%.2f ps" [expr {$s * 1e12}]] }
proc ghz {f} { return [format "%.3f GHz" [expr {$f / 1e9}]] }
# "least .. greatest" when they differ, else the one value.
proc range {lo hi fmt} {
    set a [$fmt $lo]
    set b [$fmt $hi]
    return [expr {$a eq $b ? $a : "$a .. $b"}]
}

proc main {opts} {
    set cell [dict get $opts cell]
    set limits [::wsd::sim::load_limits]
    set site [dict get $limits row_site_width_um]
    lassign [lef_size [dict get $opts lef] $cell] w h
    set sites [expr {$w / $site}]
    if {abs($sites - round($sites)) > 1e-6} { error "LEF width $w um is not a whole number of $site um sites" }
    set sites [expr {int(round($sites))}]
    set ndev [::wsd::rowsim::device_count $cell]
    set files [dict get $opts results]

    set runs {}
    foreach path $files {
        set r [::wsd::rowsim::read_results $path]
        if {[dict get $r cell] ne $cell} { error "$path holds results of [dict get $r cell], not $cell" }
        set corner [dict get $r corner]
        if {[dict exists $runs $corner]} { error "$path: corner $corner given twice" }
        if {[dict get $r verdict] ne "pass"} { error "$path: $cell fails at $corner: [dict get $r reason]" }
        dict set runs $corner $r
    }
    if {$ndev == 0 && [dict size $runs]} { error "$cell holds no device, yet results are given: [dict keys $runs]" }
    if {$ndev > 0} {
        foreach c [dict get $limits row_sim_corners] {
            if {![dict exists $runs $c]} { error "$cell: no results at corner $c (row_sim_corners of config/limits.tcl)" }
        }
        set benches [lsort -unique [lmap r [dict values $runs] {dict get $r bench}]]
        if {[llength $benches] != 1} { error "$cell: results of different benches ($benches)" }
        if {$benches ne [::wsd::rowsim::bench_kind $cell]} {
            error "$cell: results of a $benches bench, its description calls for a [::wsd::rowsim::bench_kind $cell] bench"
        }
    }

    # The independent cross-check of each corner's figures.
    set xcs [dict create]
    foreach path [dict get $opts xc] {
        set x [::wsd::sim::read_dict $path "cross-check summary" {status cell corner results tolerances}]
        if {[dict get $x cell] ne $cell} { error "$path is the cross-check of [dict get $x cell], not $cell" }
        if {[dict get $x status] ne "PASS"} { error "$path: the cross-check of $cell at [dict get $x corner] failed" }
        set c [dict get $x corner]
        if {[dict exists $xcs $c]} { error "$path: cross-check at $c given twice" }
        set checked [file normalize [file join $::wsd::root [dict get $x results]]]
        if {$checked ni [lmap p $files {file normalize $p}]} { error "$path checked [dict get $x results], not one of the results given" }
        dict set xcs $c $x
    }
    if {$ndev == 0 && [dict size $xcs]} { error "$cell holds no device, yet cross-checks are given" }
    if {$ndev > 0} {
        foreach c [dict get $limits row_sim_corners] {
            if {![dict exists $xcs $c]} { error "$cell: no cross-check at corner $c (flow/sim/crosscheck_row.tcl, --xc)" }
        }
    }

    set out "# $cell\n\n"
    append out "Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): "
    if {$ndev == 0} {
        append out "none; the cell holds no device, so there is no circuit to simulate and no bench.\n\n"
    } else {
        append out "flow/sim/row_bench.tcl on Magic's extraction with parasitics of its frame (the cell between two tap cells), "
        append out "the substrate node joined to VSS as the taps tie it, against the Verilog model cells/$cell/$cell.v, "
        append out "at the corners of row_sim_corners (config/limits.tcl).\n\n"
    }
    append out "| area | width |\n|---|---|\n"
    append out [format "| %.4f um^2 (%.3f x %.3f um, LEF SIZE) | %d site%s of %g um |\n\n" [expr {$w * $h}] $w $h $sites \
        [expr {$sites == 1 ? "" : "s"}] $site]
    if {$ndev > 0} {
        set order [lmap c [dict get $limits row_sim_corners] {dict get $runs $c}]
        append out [section_[lindex $benches 0] $order]
        set t [dict get [dict get $xcs [lindex [dict get $limits row_sim_corners] 0]] tolerances]
        append out [format "Cross-check: every figure above was re-simulated at each corner by flow/sim/crosscheck_row.tcl, a bench of its own on the same extraction (its own decks, sources and measures: one event per deck, ngspice .meas or its own reading of a waveform; the toggle rate by its own reading of §3 at the rate less %g %% and the failing step plus %g %%), and agreed within %g %% or %s (delays and transitions), %g %% or %s (clock to output), %g mV (tie level), %g %% (capacitance), %g %% (supply current).\n\n" \
            [expr {100 * [dict get $t rate_rel]}] [expr {100 * [dict get $t rate_rel]}] [expr {100 * [dict get $t delay_rel]}] [ps [dict get $t delay_abs_s]] \
            [expr {100 * [dict get $t clock_rel]}] [ps [dict get $t clock_abs_s]] [expr {1e3 * [dict get $t level_abs_V]}] \
            [expr {100 * [dict get $t cap_rel]}] [expr {100 * [dict get $t current_rel]}]]
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    append out "Command: `[dict get $opts command]`; table written $date (UTC).\n"
    puts -nonewline $out
}

proc section_logic {runs} {
    set r0 [lindex $runs 0]
    set s "## Logic bench: every input state against the model\n\n"
    append s [format "Inputs %s at 0 / VDD with %s edges (20-80 %%), each state held %s and sampled %s before the next change; the rated load %.3g fF on each output (%s). " \
        [join [dict get $r0 inputs] ", "] [ps [dict get $r0 input_edge_2080_s]] [ps [dict get $r0 hold_s]] \
        [ps [expr {[dict get $r0 hold_s] - ([lindex [dict get $r0 sample_times_s] 0])}]] \
        [expr {[dict get $r0 load_F] * 1e15}] [join [dict get $r0 outputs] ", "]]
    append s "Pass: every sample within row_level_tolerance_vdd (config/targets.tcl, the project's) of VDD of the model's level.\n\n"
    append s "| corner | VDD | temperature | states sampled | worst sample error | allowed | verdict |\n|---|---|---|---|---|---|---|\n"
    foreach r $runs {
        append s [format "| %s | %.2f V | %s C | %d | %.1f mV | %.0f mV | %s |\n" [dict get $r corner] [dict get $r vdd_V] \
            [dict get $r temp_C] [dict get $r samples] [expr {[dict get $r worst_error_V] * 1e3}] \
            [expr {[dict get $r tolerance_V] * 1e3}] [dict get $r verdict]]
    }
    append s "\nDelays (input 50 % to output 50 %) and output transitions (20-80 %) at the rated load; "
    append s "a range gives the least and greatest over the other inputs' states.\n\n"
    append s "| corner | arc | delay | output transition |\n|---|---|---|---|\n"
    foreach r $runs {
        foreach a [dict get $r arcs] {
            append s [format "| %s | %s -> %s %s | %s | %s |\n" [dict get $r corner] [dict get $a input] [dict get $a output] \
                [dict get $a out_edge] [range [dict get $a delay_min_s] [dict get $a delay_max_s] ps] \
                [range [dict get $a transition_min_s] [dict get $a transition_max_s] ps]]
        }
    }
    return "$s\n"
}

proc section_divider {runs} {
    set r0 [lindex $runs 0]
    set fs [dict get $r0 fmax_search]
    set outs [dict get $r0 outputs]
    set s "## Divider bench: divide by 2 against the model, maximum toggle rate\n\n"
    append s [format "Divide check: a full-swing clock (0 / VDD; linear edges of %s 0-100 %% (%s 20-80 %%) at the check frequency, never longer than a quarter period); %d periods run, then the outputs (%s) read over %d periods more; the rated load %.3g fF on each output. " \
        [ps [dict get $r0 clock_edge_s]] [ps [expr {0.6 * [dict get $r0 clock_edge_s]}]] [dict get $fs warmup_periods] \
        [join $outs ", "] [expr {[dict get $fs count_periods] + 1}] [expr {[dict get $r0 load_F] * 1e15}]]
    append s [format "An output divides when it crosses VDD/2 once a period: each crossing 2 periods after the previous one of its direction, within %g of a period, over the whole window (rise and fall taken apart, as their delays differ). " \
        [dict get $r0 spacing_tol_T]]
    append s [format "Its phase is then taken from those crossings (their mean time after the rising clock edge, modulo the period) and it is sampled %d times, once a period, half a period after it: midway between its transitions, however long its delay from the clock. " \
        [dict get $fs count_periods]]
    append s "The initial state is unknown in silicon: the model's outputs are set to the first sampled levels and every later sample must follow the model. "
    append s [format "Pass: it divides at %s (row_div_check_Hz, config/targets.tcl, the project's) with an amplitude (the least step between consecutive samples) of at least %.0f %% of VDD. " \
        [ghz [dict get $r0 check_Hz]] [expr {100 * [dict get $r0 amplitude_ratio_min]}]]
    foreach r $runs {
        foreach k {load_F clock_edge_2080_period crossing_vdd high_vdd low_vdd} {
            if {![dict exists $r fmax_search $k]} {
                error "[dict get $r corner]: the toggle search names no $k (results of the bench before §3 version 3)"
            }
            # One sentence states the conditions of every corner.
            if {[dict get $r fmax_search $k] != [dict get $fs $k]} {
                error "[dict get $r corner]: the toggle search's $k [dict get $r fmax_search $k] differs from [dict get $r0 corner]'s [dict get $fs $k]"
            }
        }
    }
    append s [format "Maximum toggle rate (whetstone-div specification, §3, version 3; row_toggle of config/limits.tcl): the highest clock frequency at which, in every checked clock period (%d, after %d run first; a period from one rising clock edge's 50 %% point to the next), each output has exactly one %.0f %% crossing and reaches at least %.0f %% of VDD after a rise and at most %.0f %% after a fall before the next rising clock edge, with %.3g fF on each output and clock edges of %.0f %% of the period (20-80 %%); one crossing in every period makes the directions alternate. By bisection from %s (which must pass) to %s (which must fail) in %d steps. " \
        [dict get $fs count_periods] [dict get $fs warmup_periods] [expr {100 * [dict get $fs crossing_vdd]}] \
        [expr {100 * [dict get $fs high_vdd]}] [expr {100 * [dict get $fs low_vdd]}] [expr {[dict get $fs load_F] * 1e15}] \
        [expr {100 * [dict get $fs clock_edge_2080_period]}] [ghz [dict get $fs lo_Hz]] [ghz [dict get $fs hi_Hz]] [dict get $fs steps]]
    set edge_vals {}
    foreach r $runs {
        if {![dict exists $r model_edge runs]} { error "[dict get $r corner]: no model_edge (results of the bench before the model's clock edge was checked)" }
        set parts {}
        foreach e [dict get $r model_edge runs] {
            foreach o [dict get $e outputs] {
                lappend parts [format "%s at %s %s / %s after a model change at a %s clock edge" [dict get $o output] [ghz [dict get $e f_Hz]] \
                    [ps [dict get $o rise_s]] [ps [dict get $o fall_s]] [join [dict get $o edges] /]]
            }
        }
        lappend edge_vals "[dict get $r corner]: [join $parts {, }]"
    }
    append s [format "The model's clock edge: the Verilog model is run with a sample just before every clock edge, rising and falling, started in the circuit's state; between each change of the model's output and the next the circuit's output crosses VDD/2 once in the model's direction, and the delay from the model's change to that crossing is the same (within %s) at %s and at %s, which a model acting on the other clock edge cannot give (the delay would move by the change of the half period): %s. " \
        [ps [dict get [lindex $runs 0] model_edge tol_s]] [ghz [dict get [lindex [dict get [lindex $runs 0] model_edge runs] 0] f_Hz]] \
        [ghz [dict get [lindex [dict get [lindex $runs 0] model_edge runs] 1] f_Hz]] [join $edge_vals "; "]]
    append s [format "Clock to output: at %s, from the rising clock edge's 50 %% point to the output's 50 %% point, for each edge of the output, taken modulo the period (a delay of a period or more would read short by whole periods).\n\n" \
        [ghz [dict get $r0 check_Hz]]]
    set head "| corner | VDD | temperature | amplitude at the check |"
    set rule "|---|---|---|---|"
    foreach o $outs {
        append head " CLK rise -> $o rise | CLK rise -> $o fall |"
        append rule "---|---|"
    }
    append head " maximum toggle rate | next step fails at | verdict |"
    append rule "---|---|---|"
    append s "$head\n$rule\n"
    foreach r $runs {
        set delays [dict create]
        foreach d [dict get $r clock_to_output] { dict set delays [dict get $d output] $d }
        append s [format "| %s | %.2f V | %s C | %.1f %% of VDD |" [dict get $r corner] [dict get $r vdd_V] \
            [dict get $r temp_C] [expr {100 * [dict get $r check_run ratio]}]]
        foreach o $outs {
            if {![dict exists $delays $o]} { error "[dict get $r corner]: no clock-to-output delay of $o" }
            append s " [ps [dict get $delays $o rise_s]] | [ps [dict get $delays $o fall_s]] |"
        }
        append s [format " %s | %s | %s |\n" [ghz [dict get $r fmax_Hz]] [ghz [dict get $r fmax_fail_Hz]] [dict get $r verdict]]
    }
    return "$s\n"
}

proc section_tie {runs} {
    set s "## Tie bench: DC output level\n\n"
    append s "The DC operating point at the corner's VDD; pass: the output within row_tie_tolerance_vdd (config/targets.tcl, the project's) of VDD of the model's level.\n\n"
    append s "| corner | VDD | temperature | output | model | level | off by | allowed | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach r $runs {
        append s [format "| %s | %.2f V | %s C | %s | %s | %.4f V | %.2f mV | %.1f mV | %s |\n" [dict get $r corner] \
            [dict get $r vdd_V] [dict get $r temp_C] [lindex [dict get $r outputs] 0] [dict get $r expected] \
            [dict get $r level_V] [expr {[dict get $r error_V] * 1e3}] [expr {[dict get $r tolerance_V] * 1e3}] [dict get $r verdict]]
    }
    return "$s\n"
}

proc section_decap {runs} {
    set r0 [lindex $runs 0]
    set s "## Decap bench: no DC path, capacitance\n\n"
    set fa [format "%.3g MHz" [expr {[dict get $r0 ac_Hz] / 1e6}]]
    set fh [format "%.3g MHz" [expr {[dict get $r0 ac_hf_Hz] / 1e6}]]
    append s "The DC supply current at the corner's VDD (pass: below row_decap_leakage_max_A, config/targets.tcl, the project's: no DC path VDD-VSS) and the capacitance VDD-VSS of the frame (the taps' rails and wells included) from AC runs (C = -Im(I(VDD)) / (2 pi f), 1 V AC) at $fa and, for its fall with frequency, at $fh.\n\n"
    append s "| corner | VDD | temperature | supply current | allowed | capacitance at $fa | at $fh | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $runs {
        append s [format "| %s | %.2f V | %s C | %.3g nA | %.3g nA | %.2f fF | %.2f fF | %s |\n" [dict get $r corner] [dict get $r vdd_V] \
            [dict get $r temp_C] [expr {[dict get $r supply_current_A] * 1e9}] [expr {[dict get $r leakage_max_A] * 1e9}] \
            [expr {[dict get $r capacitance_F] * 1e15}] [expr {[dict get $r capacitance_hf_F] * 1e15}] [dict get $r verdict]]
    }
    return "$s\n"
}

if {[catch {main $opts} err]} {
    puts stderr "write_row_table: FAIL: $err"
    exit 1
}
exit 0
