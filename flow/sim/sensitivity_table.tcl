# The input-sensitivity and self-oscillation section of a divider's table
# (whetstone-div specification, §4), for write_scl_table.tcl:
# reads and checks sensitivity_bench.tcl's results, their cross-check
# summaries (crosscheck_sensitivity.tcl) and the plot, then writes the
# section. Everything is checked before anything is written; a cell whose
# stimulus has a `sensitivity` line gets no table without the section.

namespace eval ::wsd {}
source [file join [file dirname [file normalize [info script]]] crosscheck_scl_lib.tcl]
source [file join [file dirname [file normalize [info script]]] sensitivity_lib.tcl]

namespace eval ::wsd::senstable {}

proc ::wsd::senstable::fail {msg} {
    return -code error -errorcode {WSD SENSTABLE} "sensitivity: $msg"
}

proc ::wsd::senstable::read_dict {path what} {
    if {![file readable $path]} { fail "$what file missing or unreadable: $path" }
    set f [open $path r]; set d [read $f]; close $f
    if {[catch {dict size $d}]} { fail "$path: not a Tcl dict (garbled)" }
    return $d
}

# The section's inputs, checked: ROWS are the table's results of
# scl_bench.tcl by corner; SFILES the sensitivity results, XFILES their
# cross-check summaries, PLOT the picture; NEED_XC when the table states
# cross-checks (then every corner needs its sensitivity cross-check too).
# Returns {} for a cell without the step, else {sens {CORNER R ...} xc
# {CORNER D ...} plot PATH}.
proc ::wsd::senstable::load {cell stim rows sfiles xfiles plot need_xc} {
    set has [dict size [dict get $stim sensitivity]]
    if {!$has} {
        if {[llength $sfiles] || [llength $xfiles] || $plot ne ""} {
            fail "cells/$cell/stimulus.tcl has no sensitivity line, yet sensitivity files were given"
        }
        return {}
    }
    if {![llength $sfiles]} {
        fail "cells/$cell/stimulus.tcl has a sensitivity line: the table needs the sensitivity results (--sens) of every corner"
    }
    set sens {}
    foreach path $sfiles {
        if {[catch {::wsd::sens::read_results $path} r]} { fail $r }
        if {[dict get $r cell] ne $cell} { fail "$path holds results of [dict get $r cell], not $cell" }
        set c [dict get $r corner]
        if {![dict exists $rows $c]} { fail "$path: corner $c has no results file of the toggle rate here" }
        if {[dict exists $sens $c]} { fail "two sensitivity results files for corner $c" }
        set t [dict get $rows $c]
        if {[file normalize [dict get $r netlist]] ne [file normalize [dict get $t netlist]]} {
            fail "$path: of netlist [dict get $r netlist], the $c results of [dict get $t netlist]"
        }
        if {[dict get $r fmax_Hz] != [dict get $t fmax_Hz]} {
            fail "$path: cut at fmax [dict get $r fmax_Hz] Hz, the $c results state [dict get $t fmax_Hz] Hz (stale?)"
        }
        if {[dict get $r params] ne [dict get $t params]} { fail "$path: sizing '[dict get $r params]', the $c results '[dict get $t params]'" }
        dict set sens $c $r
    }
    set def ""
    foreach c [dict keys $rows] {
        if {![dict exists $sens $c]} { fail "no sensitivity results for corner $c" }
        set d [dict get $sens $c definition]
        if {$def ne "" && $d ne $def} { fail "the sensitivity definitions of the corners differ ($def / $d)" }
        set def $d
    }
    if {$plot eq ""} { fail "no plot (--sens-plot)" }
    if {![file readable $plot] || [file size $plot] == 0} { fail "plot missing or empty: $plot" }
    if {$need_xc && ![llength $xfiles]} {
        fail "the table states cross-checks: it needs the sensitivity cross-check (--sens-crosscheck) of every corner"
    }
    set xc {}
    foreach path $xfiles {
        set d [read_dict $path "sensitivity cross-check"]
        set st [expr {[dict exists $d status] ? "'[dict get $d status]'" : "missing"}]
        if {$st ne "'PASS'"} { fail "cross-check $path: status $st, not PASS" }
        foreach k {corner netlist margins checked verdicts osc} {
            if {![dict exists $d $k]} { fail "cross-check $path: lacks '$k'" }
        }
        set c [dict get $d corner]
        if {![dict exists $sens $c]} { fail "cross-check $path: corner '$c' has no sensitivity results here" }
        if {[dict exists $xc $c]} { fail "two sensitivity cross-check files for corner $c" }
        set r [dict get $sens $c]
        if {[file normalize [dict get $d netlist]] ne [file normalize [dict get $r netlist]]} {
            fail "cross-check $path: of netlist [dict get $d netlist], the $c results of [dict get $r netlist]"
        }
        if {[dict get $d margins] ne $::wsd::xc::sens_check} {
            fail "cross-check $path: margins [dict get $d margins], crosscheck_scl_lib.tcl's now $::wsd::xc::sens_check (stale?)"
        }
        check_xc $path $d $r
        dict set xc $c $d
    }
    if {[llength $xfiles]} {
        foreach c [dict keys $sens] {
            if {![dict exists $xc $c]} { fail "no sensitivity cross-check file for corner $c" }
        }
    }
    return [dict create sens $sens xc $xc plot $plot]
}

# A cross-check summary D must have checked exactly the figures of the
# results R, and every gated point must have gone the way it must.
proc ::wsd::senstable::check_xc {path d r} {
    set chk [dict get $d checked]
    if {[catch {dict get $chk fmax_Hz} v] || $v != [dict get $r fmax_Hz]} {
        fail "cross-check $path: checked fmax '$v', the results [dict get $r fmax_Hz] Hz (stale?)"
    }
    if {[catch {dict get $chk points} cps] || [llength $cps] != [llength [dict get $r points]]} {
        fail "cross-check $path: checked points do not match the results' (stale?)"
    }
    foreach cp $cps p [dict get $r points] {
        foreach k {f_Hz divides pass_V fail_V} {
            if {[catch {dict get $cp $k} v] || $v ne [dict get $p $k]} {
                fail "cross-check $path: checked $k '$v' at [dict get $p f_Hz] Hz, the results '[dict get $p $k]' (stale?)"
            }
        }
    }
    set vs [dict get $d verdicts]
    if {[llength $vs] != [llength $cps]} { fail "cross-check $path: [llength $vs] verdicts for [llength $cps] frequencies" }
    foreach v $vs cp $cps {
        if {[catch {dict get $v f_Hz} f] || $f != [dict get $cp f_Hz]} { fail "cross-check $path: verdicts out of order" }
        if {[catch {dict size [dict get $v points]}] || ![dict size [dict get $v points]]} { fail "cross-check $path: no verdicts at $f Hz" }
        dict for {name pv} [dict get $v points] {
            foreach k {amplitude_V want pass ratio} {
                if {![dict exists $pv $k]} { fail "cross-check $path: verdict $name at $f Hz lacks $k" }
            }
            if {[dict get $pv want] ne "" && [dict get $pv pass] != [dict get $pv want]} {
                fail "cross-check $path: at $f Hz point $name [expr {[dict get $pv want] ? "did not pass" : "did not fail"}]"
            }
        }
    }
    set o [dict get $r osc]
    foreach k {oscillates f_Hz amplitude_V} {
        set have [dict exists $o $k]
        if {$have != [dict exists $chk osc $k] || ($have && [dict get $chk osc $k] ne [dict get $o $k])} {
            fail "cross-check $path: checked self-oscillation $k differs from the results' (stale?)"
        }
    }
    if {![dict exists $d osc oscillates] || [dict get $d osc oscillates] != [dict get $o oscillates]} {
        fail "cross-check $path: its self-oscillation verdict differs from the results'"
    }
}

proc ::wsd::senstable::ghz {f} { return [format %.4g [expr {$f / 1e9}]] }
proc ::wsd::senstable::mv {v} { return [format %.2f [expr {$v * 1e3}]] }

# The point of results R at frequency F, or {}.
proc ::wsd::senstable::point_at {r f} {
    foreach p [dict get $r points] {
        if {abs([dict get $p f_Hz] - $f) <= 1e-6 * $f} { return $p }
    }
    return {}
}

# The section's text (Markdown), DATA from load, ORDER the table's corners.
proc ::wsd::senstable::section {cell order data} {
    set sens [dict get $data sens]
    set xc [dict get $data xc]
    set r0 [dict get $sens [lindex $order 0]]
    set def [dict get $r0 definition]
    set hi [dict get $r0 amplitude_max_V]
    set hmv [format %.0f [expr {$hi * 1e3}]]
    set nl "\n"
    set s "${nl}### Input sensitivity and self-oscillation${nl}${nl}"
    # Rows: every frequency of any corner, rising.
    set fs {}
    foreach c $order { set fs [concat $fs [dict get $sens $c frequencies_Hz]] }
    set fs [lsort -real -unique $fs]
    append s "| clock frequency (GHz) |"
    foreach c $order { append s " least amplitude per side, $c (mV) |" }
    append s "$nl|---|[string repeat ---| [llength $order]]$nl"
    foreach f $fs {
        set label [ghz $f]
        set maxof {}
        foreach c $order {
            if {abs([dict get $sens $c fmax_Hz] - $f) <= 1e-6 * $f} { lappend maxof $c }
        }
        if {[llength $maxof]} { append label " (maximum toggle rate, [join $maxof {, }])" }
        append s "| $label |"
        foreach c $order {
            set p [point_at [dict get $sens $c] $f]
            if {![llength $p]} {
                append s " not run: above its maximum toggle rate |"
            } elseif {[dict get $p divides]} {
                append s " [mv [dict get $p pass_V]] |"
            } else {
                append s " does not divide at the \u00a74 amplitude ($hmv mV) |"
            }
        }
        append s $nl
    }
    append s "${nl}| corner | self-oscillation, output (GHz) | as an input frequency (GHz) | amplitude of V(Q) - V(QN) (mV) | amplitude (% of DC differential) |$nl|---|---|---|---|---|$nl"
    foreach c $order {
        set o [dict get $sens $c osc]
        if {[dict get $o oscillates]} {
            append s [format "| %s | %.3f | %.3f | %.1f | %.1f |$nl" $c [expr {[dict get $o f_Hz] / 1e9}] \
                [expr {2 * [dict get $o f_Hz] / 1e9}] [expr {[dict get $o amplitude_V] * 1e3}] [expr {100 * [dict get $o ratio]}]]
        } else {
            append s [format "| %s | does not oscillate | - | - | - |$nl" $c]
        }
    }
    # Low-frequency failures and the most sensitive frequency, per corner.
    set nodiv {}
    set best {}
    foreach c $order {
        set r [dict get $sens $c]
        set nd [dict get $r no_divide_Hz]
        lappend nodiv [expr {[llength $nd] ? "$c at [join [lmap f $nd {ghz $f}] {, }] GHz" : "$c at none"}]
        set m [::wsd::sens::most_sensitive [dict get $r points]]
        if {[llength $m]} { lappend best "$c [mv [lindex $m 1]] mV at [ghz [lindex $m 0]] GHz" }
    }
    set listed [join [lmap f [dict get $def listed_Hz] {ghz $f}] ", "]
    set res [expr {$hi / pow(2, [dict get $def steps])}]
    set osc [dict get $def osc]
    append s "${nl}Input sensitivity (whetstone-div specification, \u00a74, version 3): the least sine amplitude per side at which the cell divides correctly, at the listed clock frequencies ($listed GHz; cells/$cell/stimulus.tcl) up to each corner's maximum toggle rate in the table above and at that rate. Each run is the maximum toggle rate's (flow/sim/sensitivity_bench.tcl with scl_lib.tcl's judge of \u00a74's \"divides correctly\", toggle_judge): the same circuit, a sine clock about the CML common mode with the amplitude per side under test, the outputs started in the Verilog model's state, [dict get $def warmup_periods] warm-up periods, then [dict get $def count_periods] counted periods, time step a [dict get $def steps_per_period]th of the period; it divides correctly when in every counted period V(Q) - V(QN) crosses zero exactly where and in the direction the model's output changes (hysteresis [format %g [expr {100 * [dict get $def divide_hysteresis_dc]}]] % of the corner's DC differential) and the least half-period peak of |V(Q) - V(QN)| is at least [format %g [expr {100 * [dict get $def amplitude_ratio_min]}]] % of that DC differential. Per frequency one run at the \u00a74 amplitude of $hmv mV; when it passes, a bisection in (0, $hmv mV\] in [dict get $def steps] steps (resolution [format %.4g [expr {$res * 1e3}]] mV; the amplitude [format %.4g [expr {$res * 1e3}]] mV below each figure failed). A frequency that fails at $hmv mV is reported as not dividing at the \u00a74 amplitude: [join $nodiv {; }]. Least amplitude over the frequencies: [join $best {; }].$nl"
    append s "${nl}Self-oscillation: CK = CKN = the common mode (no input), the outputs started in the model's state, a transient of [dict get $osc stop_periods] periods of the corner's maximum toggle rate (time step a [dict get $osc steps_per_period]th of that period); the frequency from the rising zero crossings of V(Q) - V(QN) (hysteresis [format %g [expr {100 * [dict get $osc hysteresis_ratio]}]] % of the DC differential) over [dict get $osc count_periods] periods after [dict get $osc warmup_periods] warm-up periods, the amplitude the least half peak-to-peak over those periods; a run whose last quarter spans less than twice the hysteresis does not oscillate. The input frequency column is twice the output's (the clock frequency it divides to).$nl"
    append s "${nl}Plot: `[::wsd::sim::project_path [dict get $data plot]]` (least amplitude per side against frequency, both corners, the \u00a74 amplitude as a line, the frequencies that do not divide at it marked on it, error bars down to the failing amplitude of each bracket; made by `make sim`, not committed).$nl"
    if {[dict size $xc]} { append s [xc_text $order $sens $xc $hi] }
    return $s
}

# The cross-check paragraph: margins, values, and where a factor of 2 or a
# swap of corners would not be caught.
proc ::wsd::senstable::xc_text {order sens xc hi} {
    set m $::wsd::xc::sens_check
    set vals {}
    foreach c $order {
        set d [dict get $xc $c]
        set o [dict get $d osc]
        set ot [expr {[dict get $o oscillates] ? [format "self-oscillation %.3f GHz, %.1f mV" [expr {[dict get $o f_Hz] / 1e9}] [expr {[dict get $o amplitude_V] * 1e3}]] : "does not oscillate"}]
        set n 0
        foreach v [dict get $d verdicts] { dict for {name pv} [dict get $v points] { if {[dict get $pv want] ne ""} { incr n } } }
        lappend vals "$c: $n amplitude points as required, $ot"
    }
    # Where the check would not catch a table off by a factor of 2, or the
    # corners swapped (at the frequencies both corners have).
    set blind2 {}
    foreach c $order {
        foreach p [dict get $sens $c points] {
            if {![dict get $p divides]} continue
            set miss {}
            foreach {factor word} {2.0 doubled 0.5 halved} {
                if {![::wsd::xc::sens_claim_caught [::wsd::xc::sens_scaled $p $factor] $p $hi]} { lappend miss $word }
            }
            if {[llength $miss]} { lappend blind2 "$c at [ghz [dict get $p f_Hz]] GHz ([join $miss { or }])" }
        }
    }
    set blindswap {}
    set caughtswap {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
            set a [lindex $order $i]
            set b [lindex $order $j]
            foreach pa [dict get $sens $a points] {
                set pb [point_at [dict get $sens $b] [dict get $pa f_Hz]]
                # Absent at one corner, or "does not divide" at both: a swap
                # changes no figure there.
                if {![llength $pb] || (![dict get $pa divides] && ![dict get $pb divides])} continue
                set f [ghz [dict get $pa f_Hz]]
                if {[::wsd::xc::sens_claim_caught $pb $pa $hi] || [::wsd::xc::sens_claim_caught $pa $pb $hi]} {
                    lappend caughtswap $f
                } else {
                    lappend blindswap $f
                }
            }
        }
    }
    set s "${::wsd::senstable::nl}Cross-check (flow/sim/crosscheck_sensitivity.tcl, an independent bench: its own decks with behavioural cosine sources, one circuit and bias replica per check point, time step a [dict get $m steps_per_period]th of the period, the output starting in the other state, its own expected bits, waveform measure and DC differential): at each frequency it passed at the least amplitude plus its margin and failed at the failing amplitude less its margin, the margin [format %g [expr {100 * [dict get $m margin_rel]}]] % or [format %g [expr {1e3 * [dict get $m margin_abs_V]}]] mV, whichever is larger; where the table says a frequency does not divide, it failed at the \u00a74 amplitude too. Its self-oscillation bench (CK and CKN on one node, the output starting high, single-ended crossings of Q about its own middle level over [dict get $m osc_count_periods] periods after [dict get $m osc_warmup_periods]) agreed within [format %g [expr {100 * [dict get $m osc_tol_rel]}]] % (frequency) and [format %g [expr {100 * [dict get $m osc_amp_tol_rel]}]] % (amplitude). Per corner: [join $vals {; }].${::wsd::senstable::nl}"
    append s "A figure doubled or halved would fail this check at [expr {[llength $blind2] ? "every frequency that divides but [join $blind2 {, }]" : "every frequency that divides"}]. The corners swapped would fail it at [expr {[llength $caughtswap] ? "[join $caughtswap {, }] GHz" : "no frequency"}] (of the frequencies both corners ran, where one of them divides)[expr {[llength $blindswap] ? "; at [join $blindswap {, }] GHz the two corners' figures lie too close (within the resolution and margins) to tell a swap apart" : ""}].${::wsd::senstable::nl}"
    return $s
}
set ::wsd::senstable::nl "\n"
