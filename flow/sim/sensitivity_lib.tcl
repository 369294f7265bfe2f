# Input sensitivity and self-oscillation of an SCL divider (whetstone-div
# specification, §4: "Dividers also report their input
# sensitivity (the least sine amplitude at which they divide correctly, at
# a fixed list of frequencies from 0.5 GHz to the maximum) and their
# self-oscillation frequency with no input, at typ and slow"): the pieces of
# flow/sim/sensitivity_bench.tcl, the plot and the table that need no
# ngspice (searches, picks, measures, the results reader) and the bench's
# decks. A run "divides correctly" by the toggle rate's own rule and
# machinery (scl_lib.tcl: ::wsd::sim::toggle, toggle_stimulus,
# toggle_model, toggle_verdict): the stimulus's rate circuit, a sine clock,
# one sample per period at the clock's minimum after the warm-up, every bit
# equal to the Verilog model's and the least |V(Q) - V(QN)| at least 50 %
# of the DC differential. Nothing here names a cell or a port.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join [file dirname [file normalize [info script]]] scl_lib.tcl]

namespace eval ::wsd::sens {
    # Self-oscillation: CK = CKN = the CML common mode (no input), the
    # outputs started in the Verilog model's state; a transient of
    # stop_periods periods of the corner's maximum toggle rate (1/fmax), time
    # step a steps_per_period-th of that period. Rising zero crossings of
    # V(Q) - V(QN) with a hysteresis of hysteresis_ratio of the DC
    # differential (a crossing counts once the output has been below -h and
    # then reaches +h, so solver noise about an equilibrium counts none);
    # the first warmup_periods crossings skipped, the frequency from the
    # next count_periods periods. 120 periods of 1/fmax hold about 48
    # output periods on the extracted divider cell (it oscillates at about
    # 0.40 fmax at typ and at slow), twice the 25 crossings needed.
    # With fewer crossings the run either settled (its last quarter moves
    # by less than 2h peak to peak: "does not oscillate") or it did not
    # (too slow or irregular for this run: a failure, never a result).
    variable osc [dict create stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 \
        hysteresis_ratio 0.05]

    # Keys of a results file, and those that must be numbers.
    variable required_keys {cell params corner netlist sim_results fmax_Hz dc_diff_V amplitude_max_V
        definition frequencies_Hz points no_divide_Hz osc}
    variable number_keys {fmax_Hz dc_diff_V amplitude_max_V}
}

proc ::wsd::sens::fail {msg} {
    return -code error -errorcode {WSD SENS} $msg
}

# ---------------------------------------------------------------- searches and picks
# Each search or pick is a proc of its own so that tests/sensitivity.test
# can feed it unequal inputs in both orders.

# The frequencies of one corner: the listed ones up to FMAX (the corner's
# maximum toggle rate) and FMAX itself, rising, each once. LISTED may come
# in any order.
proc ::wsd::sens::frequencies {listed fmax} {
    if {![::wsd::sim::is_number $fmax] || $fmax <= 0} { fail "maximum toggle rate '$fmax' Hz is not a positive number" }
    if {[catch {llength $listed} n] || $n == 0} { fail "no listed frequencies" }
    set out [list [expr {double($fmax)}]]
    foreach f $listed {
        if {![::wsd::sim::is_number $f] || $f <= 0} { fail "listed frequency '$f' Hz is not a positive number" }
        if {$f <= $fmax} { lappend out [expr {double($f)}] }
    }
    return [lsort -real -unique $out]
}

# The least amplitude per side in (0, HI] at which SIMULATE (a command
# prefix called with an amplitude in V, returning a dict with "pass" 0 or
# 1) passes: one run at HI, then, when it passed, a bisection of STEPS steps
# between 0 (never run: without a clock the circuit does not divide) and HI.
# Returns {divides 0|1 pass_V A fail_V B resolution_V R runs {{a result} ...}}:
# divides 0 when HI itself fails (no bisection; pass_V "" and fail_V HI);
# else pass_V is the least passing amplitude, fail_V the greatest failing
# one below it (0 when every step passed), pass_V - fail_V = R = HI / 2^STEPS.
proc ::wsd::sens::least_amplitude {simulate hi steps} {
    if {![::wsd::sim::is_number $hi] || $hi <= 0} { fail "amplitude bound '$hi' V is not a positive number" }
    if {![string is integer -strict $steps] || $steps < 1} { fail "amplitude search steps '$steps' is not a positive integer" }
    set r [try_run $simulate $hi]
    set runs [list [list [expr {double($hi)}] $r]]
    set res [expr {$hi / pow(2, $steps)}]
    if {![dict get $r pass]} {
        return [dict create divides 0 pass_V "" fail_V [expr {double($hi)}] resolution_V $res runs $runs]
    }
    set lo 0.0
    set up [expr {double($hi)}]
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {0.5 * ($lo + $up)}]
        set r [try_run $simulate $mid]
        lappend runs [list $mid $r]
        if {[dict get $r pass]} { set up $mid } else { set lo $mid }
    }
    return [dict create divides 1 pass_V $up fail_V $lo resolution_V $res runs $runs]
}

proc ::wsd::sens::try_run {simulate a} {
    set r [{*}$simulate $a]
    if {[catch {dict get $r pass} ok] || $ok ni {0 1}} { fail "run at $a V gave no pass/fail: $r" }
    return $r
}

# The least passing amplitude of RUNS ({a pass} ...), "" when none passed.
proc ::wsd::sens::least_pass {runs} {
    set best ""
    foreach run $runs {
        lassign $run a ok
        if {$ok && ($best eq "" || $a < $best)} { set best $a }
    }
    return $best
}

# The greatest failing amplitude of RUNS, 0.0 when none failed.
proc ::wsd::sens::greatest_fail {runs} {
    set worst 0.0
    foreach run $runs {
        lassign $run a ok
        if {!$ok && $a > $worst} { set worst $a }
    }
    return $worst
}

# The frequency (of those that divide) with the least amplitude: {f a}.
proc ::wsd::sens::most_sensitive {points} {
    set best {}
    foreach p $points {
        if {![dict get $p divides]} continue
        if {![llength $best] || [dict get $p pass_V] < [lindex $best 1]} {
            set best [list [dict get $p f_Hz] [dict get $p pass_V]]
        }
    }
    return $best
}

# ---------------------------------------------------------------- self-oscillation

# Rising zero crossings of the waveform (TS, VS) with hysteresis H: a
# crossing counts when the waveform, having been at or below -H, crosses 0
# going up and then reaches +H before it falls to -H again; its time is the
# interpolated zero crossing (the last one before +H).
proc ::wsd::sens::osc_crossings {ts vs h} {
    if {[llength $ts] != [llength $vs]} { fail "waveform of [llength $ts] times and [llength $vs] values" }
    set out {}
    set armed 0
    set cand ""
    set t0 ""; set v0 ""
    foreach t $ts v $vs {
        if {$v <= -$h} {
            set armed 1
            set cand ""
        } elseif {$armed && $v0 ne "" && $v0 < 0 && $v >= 0} {
            set cand [expr {$t0 + (0.0 - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        if {$armed && $cand ne "" && $v >= $h} {
            lappend out $cand
            set armed 0
            set cand ""
        }
        set t0 $t; set v0 $v
    }
    return $out
}

# Amplitude of a differential oscillation over [A, B]: per period (between
# consecutive crossings XS) half the peak-to-peak of VS; the least of the
# periods.
proc ::wsd::sens::osc_amplitude {ts vs xs} {
    set least ""
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set a [lindex $xs [expr {$k - 1}]]
        set b [lindex $xs $k]
        set hi ""; set lo ""
        foreach t $ts v $vs {
            if {$t < $a} continue
            if {$t > $b} break
            if {$hi eq "" || $v > $hi} { set hi $v }
            if {$lo eq "" || $v < $lo} { set lo $v }
        }
        if {$hi eq ""} { fail "no waveform points between crossings at $a and $b s" }
        set amp [expr {0.5 * ($hi - $lo)}]
        if {$least eq "" || $amp < $least} { set least $amp }
    }
    if {$least eq ""} { fail "fewer than two crossings: no period to measure" }
    return $least
}

# Verdict of a self-oscillation run from V(Q) - V(QN) (TS, VS) against the
# DC differential DC_DIFF. Returns {oscillates 1 f_Hz F amplitude_V A ratio R
# t_first_s T t_last_s T crossings N} or {oscillates 0 final_V V spread_V S
# crossings N}; fails when the run shows neither (too few crossings, yet
# still moving at its end).
proc ::wsd::sens::osc_measure {ts vs dc_diff} {
    variable osc
    if {![::wsd::sim::is_number $dc_diff] || $dc_diff <= 0} { fail "DC differential '$dc_diff' is not a positive number" }
    if {[llength $ts] < 3} { fail "self-oscillation waveform has [llength $ts] points" }
    set h [expr {[dict get $osc hysteresis_ratio] * $dc_diff}]
    set xs [osc_crossings $ts $vs $h]
    set w [dict get $osc warmup_periods]
    set k [dict get $osc count_periods]
    if {[llength $xs] >= $w + $k + 1} {
        set used [lrange $xs $w [expr {$w + $k}]]
        set ta [lindex $used 0]
        set tb [lindex $used end]
        set amp [osc_amplitude $ts $vs $used]
        return [dict create oscillates 1 f_Hz [expr {$k / ($tb - $ta)}] amplitude_V $amp \
            ratio [expr {$amp / $dc_diff}] t_first_s $ta t_last_s $tb crossings [llength $xs]]
    }
    # The last quarter of the run: settled when it spans less than 2h.
    set tq [expr {[lindex $ts 0] + 0.75 * ([lindex $ts end] - [lindex $ts 0])}]
    set hi ""; set lo ""
    foreach t $ts v $vs {
        if {$t < $tq} continue
        if {$hi eq "" || $v > $hi} { set hi $v }
        if {$lo eq "" || $v < $lo} { set lo $v }
    }
    set spread [expr {$hi - $lo}]
    if {$spread < 2 * $h} {
        return [dict create oscillates 0 final_V [lindex $vs end] spread_V $spread crossings [llength $xs]]
    }
    fail [format "self-oscillation run: %d crossing(s), %d needed, and its last quarter still spans %.4g V (more than %.4g V): neither a measurable oscillation nor settled" \
        [llength $xs] [expr {$w + $k + 1}] $spread [expr {2 * $h}]]
}

# Reads an ngspice wrdata file of one vector written without a header
# (columns: time value): {times values}. Every row two finite numbers,
# time not running backwards.
proc ::wsd::sens::read_wave {path} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set ts {}; set vs {}
    set n 0
    set last -1e300
    foreach line [split $text \n] {
        incr n
        set tok [regexp -all -inline {\S+} $line]
        if {![llength $tok]} continue
        if {[llength $tok] != 2 || ![::wsd::sim::is_number [lindex $tok 0]] || ![::wsd::sim::is_number [lindex $tok 1]]} {
            fail "$path line $n: not two numbers: '[string trim $line]'"
        }
        lassign $tok t v
        if {$t < $last} { fail "$path line $n: time runs backwards" }
        set last $t
        lappend ts $t; lappend vs $v
    }
    if {[llength $ts] < 3} { fail "$path: [llength $ts] rows, no waveform" }
    return [list $ts $vs]
}

# ---------------------------------------------------------------- definition and results

# The §4 amplitude per side (the top of the search) from config/limits.tcl.
proc ::wsd::sens::amplitude_max {} {
    return [dict get [::wsd::sim::load_limits] scl_input amplitude_per_side_V]
}

# The definition as results record it: the stimulus's list and steps, the
# toggle rule and the self-oscillation set-up.
proc ::wsd::sens::definition {listed steps} {
    variable osc
    set tog [::wsd::sim::toggle_definition 0 0 0]
    set d [dict create listed_Hz $listed steps $steps amplitude_max_V [amplitude_max] clock [dict get $tog clock]]
    foreach k {warmup_periods count_periods steps_per_period amplitude_ratio_min divide_hysteresis_dc} { dict set d $k [dict get $tog $k] }
    dict set d osc $osc
    return $d
}

# Reads a results file of sensitivity_bench.tcl as data (never sourced),
# checks its form and that each frequency's figures follow from its runs.
# Returns the dict or raises an error naming what is wrong.
proc ::wsd::sens::read_results {path} {
    variable required_keys
    variable number_keys
    if {[catch {::wsd::sim::read_dict $path "sensitivity results file"} d]} { fail $d }
    set missing {}
    foreach k $required_keys {
        if {![dict exists $d $k]} { lappend missing $k }
    }
    if {[llength $missing]} { fail "$path: missing key(s): $missing" }
    foreach k $number_keys {
        if {![::wsd::sim::is_number [dict get $d $k]] || [dict get $d $k] <= 0} {
            fail "$path: $k '[dict get $d $k]' is not a positive number"
        }
    }
    set def [dict get $d definition]
    if {[catch {dict size $def}]} { fail "$path: definition is not a dict" }
    foreach k {listed_Hz steps amplitude_max_V} {
        if {![dict exists $def $k]} { fail "$path: definition lacks $k" }
    }
    set hi [dict get $d amplitude_max_V]
    if {[dict get $def amplitude_max_V] != $hi} { fail "$path: amplitude_max_V differs from the definition's" }
    if {[catch {frequencies [dict get $def listed_Hz] [dict get $d fmax_Hz]} want]} { fail "$path: $want" }
    set fs [dict get $d frequencies_Hz]
    if {[catch {llength $fs}] || [llength $fs] != [llength $want]} {
        fail "$path: frequencies '$fs' are not the listed ones cut at fmax [dict get $d fmax_Hz] Hz"
    }
    foreach a $fs b $want {
        if {![::wsd::sim::is_number $a] || abs($a - $b) > 1e-6 * $b} {
            fail "$path: frequencies '$fs' are not the listed ones cut at fmax [dict get $d fmax_Hz] Hz"
        }
    }
    set pts [dict get $d points]
    if {[catch {llength $pts}] || [llength $pts] != [llength $fs]} {
        fail "$path: [llength $pts] points for [llength $fs] frequencies"
    }
    set steps [dict get $def steps]
    if {![string is integer -strict $steps] || $steps < 1} { fail "$path: definition steps '$steps' is not a positive integer" }
    set nodiv {}
    foreach p $pts f $fs {
        if {[catch {check_point $p $f $hi $steps} msg]} { fail "$path: point at [format %.6g [expr {$f / 1e9}]] GHz: $msg" }
        if {![dict get $p divides]} { lappend nodiv [dict get $p f_Hz] }
    }
    if {[dict get $d no_divide_Hz] ne $nodiv} { fail "$path: no_divide_Hz '[dict get $d no_divide_Hz]', the points give '$nodiv'" }
    if {[catch {check_osc [dict get $d osc]} msg]} { fail "$path: self-oscillation: $msg" }
    return $d
}

# One point of a results file: its frequency, its runs ({a pass periods_wrong
# ratio}), and its figures as the runs give them.
proc ::wsd::sens::check_point {p f hi steps} {
    if {[catch {dict size $p}]} { fail "not a dict" }
    foreach k {f_Hz divides pass_V fail_V resolution_V runs} {
        if {![dict exists $p $k]} { fail "lacks $k" }
    }
    if {![::wsd::sim::is_number [dict get $p f_Hz]] || abs([dict get $p f_Hz] - $f) > 1e-6 * $f} { fail "f_Hz '[dict get $p f_Hz]'" }
    set runs [dict get $p runs]
    if {[catch {llength $runs} n] || $n == 0} { fail "no runs" }
    set pairs {}
    foreach r $runs {
        if {[llength $r] != 4} { fail "run record '$r' is not {amplitude pass periods_wrong ratio}" }
        lassign $r a ok mis ratio
        if {![::wsd::sim::is_number $a] || $a <= 0 || $a > $hi * (1 + 1e-9)} { fail "run amplitude '$a' not in (0, $hi] V" }
        if {$ok ni {0 1}} { fail "run pass '$ok' is not 0 or 1" }
        if {![string is integer -strict $mis] || $mis < 0 || ![::wsd::sim::is_number $ratio]} { fail "run record '$r' garbled" }
        lappend pairs [list $a $ok]
    }
    set first [lindex $runs 0]
    if {abs([lindex $first 0] - $hi) > 1e-9 * $hi} { fail "the first run is not at the §4 amplitude $hi V" }
    set div [dict get $p divides]
    if {$div ni {0 1}} { fail "divides '$div' is not 0 or 1" }
    if {$div != [lindex $first 1]} { fail "divides $div, the run at $hi V says [lindex $first 1]" }
    if {!$div} {
        if {$n != 1} { fail "does not divide at $hi V, yet $n runs" }
        return
    }
    if {$n != $steps + 1} { fail "$n runs, the search makes [expr {$steps + 1}]" }
    foreach k {pass_V fail_V resolution_V} {
        if {![::wsd::sim::is_number [dict get $p $k]]} { fail "$k '[dict get $p $k]' is not a number" }
    }
    set lp [least_pass $pairs]
    set gf [greatest_fail $pairs]
    if {abs([dict get $p pass_V] - $lp) > 1e-12} { fail "pass_V [dict get $p pass_V], the least passing run is at $lp V" }
    if {abs([dict get $p fail_V] - $gf) > 1e-12} { fail "fail_V [dict get $p fail_V], the greatest failing run is at $gf V" }
    if {!($gf < $lp)} { fail "a run fails at $gf V above one that passes at $lp V" }
    set res [expr {$hi / pow(2, $steps)}]
    if {abs([dict get $p resolution_V] - $res) > 1e-12 || abs(($lp - $gf) - $res) > 1e-9} {
        fail "bracket [format %.6g $gf] .. [format %.6g $lp] V is not one resolution ([format %.6g $res] V) wide"
    }
}

proc ::wsd::sens::check_osc {o} {
    if {[catch {dict size $o}] || ![dict exists $o oscillates]} { fail "not a verdict dict" }
    switch -- [dict get $o oscillates] {
        1 {
            foreach k {f_Hz amplitude_V ratio} {
                if {![dict exists $o $k] || ![::wsd::sim::is_number [dict get $o $k]] || [dict get $o $k] <= 0} {
                    fail "$k missing or not a positive number"
                }
            }
        }
        0 {
            foreach k {final_V spread_V} {
                if {![dict exists $o $k] || ![::wsd::sim::is_number [dict get $o $k]]} { fail "$k missing or not a number" }
            }
        }
        default { fail "oscillates '[dict get $o oscillates]' is not 0 or 1" }
    }
}

# ---------------------------------------------------------------- decks

# Corner, supplies and the bias: VBIAS from an ideal source at the value
# the corner's SCL bench solved (flow/sim/scl_bench.tcl, its results'
# vbias_V, in CTX's bias). CTX holds cell corner c bias.
proc ::wsd::sens::deck_head {ctx title} {
    set c [dict get $ctx c]
    set b [dict get $ctx bias]
    set s "* [dict get $ctx cell] sensitivity bench: $title, corner [dict get $ctx corner] (whetstone-div specification, sections 2 and 4)\n"
    append s "* generated by flow/sim/sensitivity_bench.tcl from config/limits.tcl and cells/[dict get $ctx cell]\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n.lib cornerRES.lib [dict get $c res]\n.temp [dict get $c temp]\n"
    append s ".include cell.spice\n"
    append s "VDD vdd 0 [dict get $c vdd]\n"
    if {![dict exists $b vbias_V]} { fail "deck_head: no solved vbias_V in the bias" }
    append s "VBIAS [string tolower [dict get $b port]] 0 [dict get $b vbias_V]\n"
    return $s
}

# The rate circuit: the stimulus's rate_instances (signal ports on their
# nets, the others on the nets of their use), the rated load on q/qn.
proc ::wsd::sens::rate_circuit {ctx} {
    set cell [dict get $ctx cell]
    set s ""
    dict for {name conn} [dict get $ctx stim rate_instances] {
        set nets {}
        foreach p [::wsd::cell::ports $cell] {
            if {[dict exists $conn $p]} { lappend nets [dict get $conn $p] } else { lappend nets [::wsd::sim::bench_net $cell $p] }
        }
        append s "X$name [join $nets] $cell\n"
    }
    append s "CLQ q 0 [dict get $ctx load]\nCLQN qn 0 [dict get $ctx load]\n"
    return $s
}

# .ic of every instance output at the model's start state INIT ({net v}).
proc ::wsd::sens::start_state {ctx init} {
    set ic {}
    dict for {net v} $init {
        lappend ic "v($net)=[format %.6g [expr {$v ? [dict get $ctx ohi] : [dict get $ctx olo]}]]"
    }
    return "* The Verilog model's start state of every instance output.\n.ic [join $ic]\n"
}

# One run of the amplitude search: the rate circuit with the sine clock at F
# and A V per side about the CML common mode (ck = cm - a cos, ckn = cm + a
# cos, as the toggle rate's clock), V(q) - V(qn) written as a waveform to
# WAVEFILE over toggle_stimulus's span, for the judge of "divides
# correctly" (scl_lib's toggle_judge).
proc ::wsd::sens::amplitude_deck {ctx f a init wavefile} {
    set ts [::wsd::sim::toggle_stimulus $f]
    set cm [dict get $ctx cm]
    set s [deck_head $ctx [format "sine clock %.6g GHz, %.6g mV per side" [expr {$f / 1e9}] [expr {$a * 1e3}]]]
    append s [rate_circuit $ctx]
    append s [format "VCK ck 0 SIN(%.6g %.9g %.9g 0 0 -90)\n" $cm $a $f]
    append s [format "VCKN ckn 0 SIN(%.6g %.9g %.9g 0 0 90)\n" $cm $a $f]
    append s [start_state $ctx $init]
    set step [expr {[dict get $ts period_s] / [dict get $::wsd::sim::toggle steps_per_period]}]
    append s ".control\n"
    append s [format "tran %.6e %.9e 0 %.6e\n" $step [dict get $ts t_stop] $step]
    append s [::wsd::sim::qdiff_wrdata $wavefile]
    append s "quit\n.endc\n.end\n"
    return $s
}

# The self-oscillation run: CK and CKN held at the common mode, the model's
# start state, V(q) - V(qn) written as a waveform to OUTFILE.
proc ::wsd::sens::osc_deck {ctx fmax init outfile} {
    variable osc
    set cm [dict get $ctx cm]
    set s [deck_head $ctx [format "self-oscillation, CK = CKN = %.4g V" $cm]]
    append s [rate_circuit $ctx]
    append s [format "VCK ck 0 %.6g\nVCKN ckn 0 %.6g\n" $cm $cm]
    append s [start_state $ctx $init]
    set step [expr {1.0 / $fmax / [dict get $osc steps_per_period]}]
    append s ".control\n"
    append s [format "tran %.6e %.6e 0 %.6e\n" $step [expr {[dict get $osc stop_periods] / $fmax}] $step]
    append s "let qdiff = v(q) - v(qn)\n"
    append s "wrdata $outfile qdiff\n"
    append s "quit\n.endc\n.end\n"
    return $s
}
