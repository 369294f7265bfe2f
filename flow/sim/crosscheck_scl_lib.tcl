# Pieces of the independent cross-check bench of an SCL cell
# (flow/sim/crosscheck_scl.tcl): netlist conversion, decks, waveform
# measures and the comparison with scl_bench's results. Written apart from
# scl_bench.tcl on purpose: it shares only the cell's description and
# stimulus (what to drive), the limits and results readers and the run
# folder's .spiceinit (the kit's model set-up) of scl_lib.tcl, never
# scl_bench's netlist conversion, decks, sources or measures, so a fault in
# those shows up as a disagreement (whetstone-div specification, §4 table
# figures, §8.3).

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join [file dirname [file normalize [info script]]] scl_lib.tcl]

namespace eval ::wsd::xc {
    # Tolerances of the comparison, relative to the cross-check's own value.
    # Swing and supply current: both benches solve the same static state of
    # the same netlist (here from a settled transient, there from .op); they
    # agree to about 0.01 % on this cell, so 5 % leaves room for settling and
    # solver tolerances while a factor of 2 (-50 % / +100 %) misses by 10x.
    # Clock-to-Q: the two benches differ by design (mean of the single-ended
    # 50 % crossings of Q and QN here, the differential zero crossing there;
    # D changes 400 ps before the edge here, 250 ps there) by a few ps: 0.4 ps
    # at typ and 2.7 ps at slow on the extracted cell, nearly all of it from
    # the history, since the hold state still drifts at slow. 15 % (7 ps at
    # 46 ps) covers that and still fails a factor of 2 by over 3x. The 3 ps
    # floor covers delays under 20 ps, where 15 % shrinks to the 1 ps time
    # step and the method difference; a factor of 2 of any delay above 6 ps
    # still fails.
    variable tolerances [dict create swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12]

    # A settled level: the means of the two halves of its window differ by
    # no more than this (volts; relative for the current).
    variable settle_V 1e-3
    variable settle_rel_I 5e-3

    # Static-levels bench: one copy of the cell per static state of the
    # stimulus, its inputs held, its outputs started near the state's
    # levels (.ic) and left to settle in a transient; each level is
    # averaged over a window long after the output's RC (about 20 ps).
    # scl_bench solves the same states by .op with .nodeset.
    variable levels [dict create stop_s 3.0e-9 win {2.5e-9 2.9e-9} max_step_s 5e-12]

    # Single-event bench: each copy starts in its event's static state;
    # where that state's clock is high, the clock falls (hold) at hold_s;
    # the event's inputs change at dchange_s; the clock rises at edge_s. The
    # output's level before the event is averaged over win_before, after it
    # over win_after.
    variable event [dict create hold_s 0.3e-9 dchange_s 0.6e-9 edge_s 1.0e-9 stop_s 2.0e-9 \
        win_before {0.85e-9 0.95e-9} win_after {1.7e-9 2.0e-9} max_step_s 0.5e-12]

    # Maximum toggle rate, a bracket check of scl_bench's figure: this bench
    # runs the toggle definition of scl_lib.tcl (::wsd::sim::toggle: the
    # stimulus's rate circuit, a sine clock, one sample per period at the
    # clock's minimum, 50 % of the DC differential) with its own deck,
    # sources (behavioural sources of the cosine, scl_bench uses SIN
    # sources), time step (a 100th of the period, scl_bench a 128th) and
    # measure (wrdata waveforms, interpolated), and with the output in the
    # other state: it starts high, so every sampled bit is the complement of
    # scl_bench's. Its expected bits come from that start (the output
    # toggles at every rising clock crossing), not from the Verilog model.
    # Each point has its own bias source.
    # It must pass at the reported fmax less tol_rel and fail at the reported
    # failing frequency plus tol_rel, and the reported bracket may be no
    # wider than tol_rel of fmax. Why 1 %: the two benches' amplitude
    # ratios at the same frequency differ by solver and start-state noise
    # of a few 1e-4 (the ratio falls by several % of DC per GHz near fmax),
    # while the bracket is 0.15 % wide: a pass/fail test at the reported pair
    # itself would turn on that noise. 1 % covers it many times and still
    # fails fmax doubled or halved. The verdicts at the reported pair itself
    # are kept as information.
    variable toggle_check [dict create tol_rel 0.01 steps_per_period 100]
}

proc ::wsd::xc::fail {msg} {
    return -code error -errorcode {WSD XC} $msg
}

# ---------------------------------------------------------------- selections
# Each worst/least/greatest pick of the cross-check is one of these procs so
# that tests/sim.test can feed it unequal inputs in both orders.

# Swings from the settled levels: Q's and QN's own, and the least of the two
# (the one the §4 limit applies to).
proc ::wsd::xc::swing_figures {q_d1 qn_d1 q_d0 qn_d0} {
    set swing_q [expr {$q_d1 - $q_d0}]
    set swing_qn [expr {$qn_d0 - $qn_d1}]
    return [dict create swing_q_V $swing_q swing_qn_V $swing_qn swing_V [expr {min($swing_q, $swing_qn)}]]
}

# Supply current: the greater of the two static states' currents drawn.
proc ::wsd::xc::supply_figure {i_d1 i_d0} {
    return [expr {max($i_d1, $i_d0)}]
}

# Delay tolerance: the larger of the relative and the absolute one.
proc ::wsd::xc::delay_tolerance {measured} {
    variable tolerances
    return [expr {max([dict get $tolerances delay_rel] * abs($measured), [dict get $tolerances delay_abs_s])}]
}

# A rise/fall swap can be told apart only when the two measured delays
# differ by more than the larger of their tolerances.
proc ::wsd::xc::swap_resolvable {m_rise m_fall} {
    set tol [expr {max([delay_tolerance $m_rise], [delay_tolerance $m_fall])}]
    return [expr {abs($m_rise - $m_fall) > $tol}]
}

# ---------------------------------------------------------------- comparison

# One figure: {ok deviation tolerance}; the deviation and tolerance are in
# the figure's unit, the tolerance relative to the cross-check's value.
proc ::wsd::xc::compare_figure {measured reported rel {abs_floor 0.0}} {
    set dev [expr {abs($reported - $measured)}]
    set tol [expr {max($rel * abs($measured), $abs_floor)}]
    return [list [expr {$dev <= $tol}] $dev $tol]
}

# Compares the cross-check's figures (dict: swing_V swing_q_V swing_qn_V
# supply_A delay_rise_s delay_fall_s) with a results dict of scl_bench.
# Returns a list of {STATUS name detail}, STATUS PASS, FAIL or INFO.
proc ::wsd::xc::compare_all {measured results} {
    variable tolerances
    set out {}
    foreach {key label unit scale rel} {
        swing_V     "swing"        V  1   swing_rel
        swing_q_V   "swing true output"       V  1   swing_rel
        swing_qn_V  "swing complement output" V  1   swing_rel
        supply_A    "supply"       uA 1e6 supply_rel
    } {
        set m [dict get $measured $key]
        if {![dict exists $results $key] || ![::wsd::sim::is_number [dict get $results $key]]} {
            set shown [expr {[dict exists $results $key] ? "'[dict get $results $key]'" : "(none)"}]
            lappend out [list FAIL $label "results value $shown missing or not a number"]
            continue
        }
        set r [dict get $results $key]
        lassign [compare_figure $m $r [dict get $tolerances $rel]] ok dev tol
        lappend out [list [expr {$ok ? "PASS" : "FAIL"}] $label [format \
            "cross-check %.4g %s, results %.4g %s, off by %.3f %% (tolerance %g %%)" \
            [expr {$m * $scale}] $unit [expr {$r * $scale}] $unit \
            [expr {$m != 0 ? 100.0 * $dev / abs($m) : 1e9}] [expr {100 * [dict get $tolerances $rel]}]]]
    }
    set have_delays 1
    foreach kind {rise fall} {
        set key delay_${kind}_s
        set m [dict get $measured $key]
        set label "clock-to-output $kind"
        if {![dict exists $results $key] || ![::wsd::sim::is_number [dict get $results $key]]} {
            lappend out [list FAIL $label "results value missing or not a number"]
            set have_delays 0
            continue
        }
        set r [dict get $results $key]
        lassign [compare_figure $m $r [dict get $tolerances delay_rel] [dict get $tolerances delay_abs_s]] ok dev tol
        lappend out [list [expr {$ok ? "PASS" : "FAIL"}] $label [format \
            "cross-check %.2f ps, results %.2f ps, off by %.2f ps (tolerance %.2f ps: %g %% or %g ps, whichever is larger)" \
            [expr {$m * 1e12}] [expr {$r * 1e12}] [expr {$dev * 1e12}] [expr {$tol * 1e12}] \
            [expr {100 * [dict get $tolerances delay_rel]}] [expr {[dict get $tolerances delay_abs_s] * 1e12}]]]
    }
    if {$have_delays} {
        lappend out [order_check [dict get $measured delay_rise_s] [dict get $measured delay_fall_s] \
            [dict get $results delay_rise_s] [dict get $results delay_fall_s]]
    }
    return $out
}

# Rise and fall in the right places: when the measured pair is resolvable,
# the results pair must lie nearer to it straight than swapped.
proc ::wsd::xc::order_check {m_rise m_fall r_rise r_fall} {
    set both [format "cross-check rise %.2f ps, fall %.2f ps; results rise %.2f ps, fall %.2f ps" \
        [expr {$m_rise * 1e12}] [expr {$m_fall * 1e12}] [expr {$r_rise * 1e12}] [expr {$r_fall * 1e12}]]
    if {![swap_resolvable $m_rise $m_fall]} {
        return [list INFO "clock-to-output order" "$both: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)"]
    }
    set straight [expr {abs($r_rise - $m_rise) + abs($r_fall - $m_fall)}]
    set swapped [expr {abs($r_rise - $m_fall) + abs($r_fall - $m_rise)}]
    if {$swapped < $straight} {
        return [list FAIL "clock-to-output order" "$both: the results' rise and fall match the cross-check swapped"]
    }
    return [list PASS "clock-to-output order" "$both: the results' rise and fall are in their places"]
}

# ---------------------------------------------------------------- netlist

# Text the kit's ngspice models read, from a netlist holding .subckt CELL
# (a schematic CDL with M/R devices, or Magic's X-device extraction with C
# parasitics). Kit devices given as M or R become X calls; everything else
# is kept. Returns {spice TEXT}.
proc ::wsd::xc::netlist_for_ngspice {text cell ports} {
    set mos {sg13_lv_nmos sg13_lv_pmos}
    # Logical lines: comments dropped, '+' continuations joined, Magic's
    # floating-node remarks ("$ **FLOATING", bare "**FLOATING") removed.
    set lines {}
    set n 0
    foreach raw [split [string map [list \r ""] $text] \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string match {\**} $line]} continue
        regsub {\s+\$.*$} $line "" line
        regsub {\s+\*\*FLOATING$} $line "" line
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { fail "netlist line $n: continuation of nothing" }
            lset lines end 1 "[lindex $lines end 1] [string trim [string range $line 1 end]]"
        } else {
            lappend lines [list $n $line]
        }
    }
    set out {}
    set inside ""
    set found 0
    foreach l $lines {
        lassign $l n line
        set tok [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tok 0]]
        switch -glob -- $head {
            .subckt {
                if {$inside ne ""} { fail "netlist line $n: .subckt inside .subckt" }
                set inside [string tolower [lindex $tok 1]]
                if {$inside eq [string tolower $cell]} {
                    incr found
                    if {[string tolower [lrange $tok 2 end]] ne [string tolower $ports]} {
                        fail "netlist line $n: $cell ports are '[lrange $tok 2 end]', expected '$ports'"
                    }
                }
                lappend out $line
                continue
            }
            .ends {
                if {$inside eq ""} { fail "netlist line $n: .ends without .subckt" }
                set inside ""
                lappend out $line
                continue
            }
            .end { break }
            .* { fail "netlist line $n: control line not handled: $line" }
        }
        if {$inside eq ""} { fail "netlist line $n: element outside a .subckt: $line" }
        # Split nodes/model from name=value parameters.
        set pos [lsearch -all -inline -not [lrange $tok 1 end] *=*]
        set params [lsearch -all -inline [lrange $tok 1 end] *=*]
        set model [string tolower [lindex $pos end]]
        switch -- [string index $head 0] {
            m {
                if {[llength $pos] != 5 || $model ni $mos} { fail "netlist line $n: MOS not handled: $line" }
                set line "X$line"
            }
            r {
                if {$model eq "rppd"} {
                    if {[llength $pos] != 4} { fail "netlist line $n: rppd needs a b body: $line" }
                    set line "X$line"
                } elseif {[llength $pos] != 3 || [llength $params] || ![::wsd::sim::is_spice_number $model]} {
                    fail "netlist line $n: resistor not handled: $line"
                }
            }
            c {
                if {[llength $pos] != 3 || [llength $params] || ![::wsd::sim::is_spice_number $model]} {
                    fail "netlist line $n: capacitor not handled: $line"
                }
            }
            x {}
            default { fail "netlist line $n: element not handled: $line" }
        }
        lappend out $line
    }
    if {$inside ne ""} { fail "netlist ends inside .subckt $inside" }
    if {$found != 1} { fail "netlist holds $found definitions of .subckt $cell, expected 1" }
    return [dict create spice [join $out \n]\n]
}

# ---------------------------------------------------------------- decks

# Corner models, the cell and the bias: VBIAS from an ideal source at the
# value this bench's own sweep found (vbias_V of BIAS, see bias_sweep_deck).
# rshunt gives nodes joined only by capacitance (floating extracted metal) a
# DC path: 1 TOhm to ground on every node, 1 pA at 1 V.
# BIASES names the bias nodes, a source each.
proc ::wsd::xc::deck_head {title corner c bias biases} {
    if {![dict exists $bias vbias_V] || ![::wsd::sim::is_number [dict get $bias vbias_V]]} {
        fail "deck_head: no solved vbias_V (bias_from_sweep first)"
    }
    set s "* $title, corner $corner (whetstone-div specification, sections 2, 4 and 8.3)\n"
    append s "* generated by flow/sim/crosscheck_scl.tcl\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n"
    append s ".lib cornerRES.lib [dict get $c res]\n"
    append s ".temp [dict get $c temp]\n"
    append s ".option rshunt=1e12\n"
    append s ".include xc_cell.spice\n"
    foreach node $biases {
        append s "VB$node $node 0 [dict get $bias vbias_V]\n"
    }
    return $s
}

# One copy of CELL with its own supply; the supply current flows through a
# 0 V ammeter whose current is positive when the cell draws.
proc ::wsd::xc::dut {tag cell vdd load biasnode {nets {}}} {
    set s "VSUP$tag sup$tag 0 $vdd\n"
    append s "VAMM$tag sup$tag vdd$tag 0\n"
    append s [instance XDUT$tag $cell vdd$tag $biasnode [lmap {p n} $nets {list $p $n}] $tag]
    return $s
}

# The X line of one copy: power on VDDNODE, the bias on BIASNODE, ground on
# 0, signal ports on the nets NETS maps them to, else on <port><tag>.
proc ::wsd::xc::instance {name cell vddnode biasnode nets tag} {
    set nets [concat {*}$nets]
    set conn {}
    foreach p [::wsd::cell::ports $cell] {
        switch -- [dict get [::wsd::cell::port_info $cell $p] use] {
            power { lappend conn $vddnode }
            ground { lappend conn 0 }
            analog { lappend conn $biasnode }
            default {
                lappend conn [expr {[dict exists $nets $p] ? [dict get $nets $p] : "[string tolower $p]$tag"}]
            }
        }
    }
    return "$name [join $conn] $cell\n"
}

# PWL of a signal stepping between levels at given centre times.
proc ::wsd::xc::pwl {name node v0 steps edge} {
    set s "$name $node 0 PWL(0 $v0"
    set v $v0
    foreach st $steps {
        lassign $st t vnew
        append s [format " %.6e %.6f %.6e %.6f" [expr {$t - $edge / 2.0}] $v [expr {$t + $edge / 2.0}] $vnew]
        set v $vnew
    }
    return "$s)\n"
}

# Sources of one input pair (true pin T, complement C) of copy TAG: level
# V0 (0 or 1) at the start, then the {t v} STEPS.
proc ::wsd::xc::pair_sources {tag t cp v0 steps vhi vlo edge} {
    set lv [list $vlo $vhi]
    set st {}
    set stn {}
    foreach x $steps {
        lassign $x tt v
        lappend st [list $tt [lindex $lv $v]]
        lappend stn [list $tt [lindex $lv [expr {!$v}]]]
    }
    set s [pwl V$t$tag [string tolower $t]$tag [lindex $lv $v0] $st $edge]
    append s [pwl V$cp$tag [string tolower $cp]$tag [lindex $lv [expr {!$v0}]] $stn $edge]
    return $s
}

# .ic of copy TAG's outputs (true Q, complement QN) at state V.
proc ::wsd::xc::output_ic {tag q qn v ohi olo} {
    set a [expr {$v ? $ohi : $olo}]
    set b [expr {$v ? $olo : $ohi}]
    return "v([string tolower $q]$tag)=$a v([string tolower $qn]$tag)=$b"
}

# One copy TAG of CELL in static state STATE (a dc_state of the stimulus):
# its input pairs at the state's levels, then the {t v} steps STEPS gives
# per true input pin; its own supply, bias node and rated load.
proc ::wsd::xc::state_copy {tag cell stim state steps c vhi vlo edge load} {
    lassign [::wsd::sim::output_pair $cell] q qn
    set st [dict get $stim dc_states $state]
    set s ""
    foreach pr [concat [::wsd::cell::pairs $cell data] [::wsd::cell::pairs $cell clock]] {
        lassign $pr t cp
        if {![dict exists $st inputs $t]} { fail "static state $state does not set the input pair $t/$cp" }
        set st_steps [expr {[dict exists $steps $t] ? [dict get $steps $t] : {}}]
        append s [pair_sources $tag $t $cp [dict get $st inputs $t] $st_steps $vhi $vlo $edge]
    }
    append s [dut $tag $cell [dict get $c vdd] $load vbias$tag]
    append s "CL$q$tag [string tolower $q]$tag 0 $load\nCL$qn$tag [string tolower $qn]$tag 0 $load\n"
    return $s
}

# The control block of a transient to STOP with maximum step STEP, its
# columns COLS written to FILE.
proc ::wsd::xc::transient {step stop file cols} {
    set s ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append s [format "tran %.3e %.6e 0 %.3e\n" $step $stop $step]
    append s "wrdata $file [join $cols]\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# Static levels: one copy per static state of the stimulus (tags H and L),
# its inputs held at the state's levels, its outputs started there.
proc ::wsd::xc::levels_deck {head cell stim c vhi vlo ohi olo edge load} {
    variable levels
    lassign [::wsd::sim::output_pair $cell] q qn
    set s $head
    append s "* Static levels: each copy holds one static state of cells/$cell/stimulus.tcl.\n"
    set ic {}
    set cols {}
    foreach {state tag} {high H low L} {
        append s [state_copy $tag $cell $stim $state {} $c $vhi $vlo $edge $load]
        lappend ic [output_ic $tag $q $qn [dict get $stim dc_states $state outputs $q] $ohi $olo]
        lappend cols v([string tolower $q]$tag) v([string tolower $qn]$tag) i(VAMM$tag)
    }
    append s ".ic [join $ic]\n"
    append s [transient [dict get $levels max_step_s] [dict get $levels stop_s] levels.txt $cols]
    return [list $s $cols]
}

# Single events: copies R and F, each from its event's static state; the
# clock falls at hold_s where the state's clock is high, the event's
# inputs change at dchange_s, the clock rises at edge_s.
proc ::wsd::xc::event_deck {head cell stim c vhi vlo ohi olo edge load} {
    variable event
    lassign [::wsd::sim::output_pair $cell] q qn
    set ck [lindex [::wsd::cell::pairs $cell clock] 0 0]
    set s $head
    append s "* Single events of cells/$cell/stimulus.tcl: one rising clock edge each.\n"
    set ic {}
    set cols {}
    foreach {kind tag} {rise R fall F} {
        set e [dict get $stim events $kind]
        set from [dict get $e from]
        set steps {}
        dict for {t v} [dict get $e hold] { dict set steps $t [list [list [dict get $event dchange_s] $v]] }
        if {[dict get $stim dc_states $from inputs $ck]} { dict lappend steps $ck [list [dict get $event hold_s] 0] }
        dict lappend steps $ck [list [dict get $event edge_s] 1]
        append s [state_copy $tag $cell $stim $from $steps $c $vhi $vlo $edge $load]
        lappend ic [output_ic $tag $q $qn [dict get $stim dc_states $from outputs $q] $ohi $olo]
        lappend cols v([string tolower $ck]$tag) v([string tolower $q]$tag) v([string tolower $qn]$tag)
    }
    append s ".ic [join $ic]\n"
    append s [transient [dict get $event max_step_s] [dict get $event stop_s] event.txt $cols]
    return [list $s $cols]
}

# ---------------------------------------------------------------- toggle rate

# The frequencies of the bracket check, from a results dict: below (must
# pass), above (must fail), at_fmax and at_fail (information).
proc ::wsd::xc::toggle_points {results} {
    variable toggle_check
    set tol [dict get $toggle_check tol_rel]
    foreach k {fmax_Hz fmax_fail_Hz} {
        if {![dict exists $results $k] || ![::wsd::sim::is_number [dict get $results $k]] || [dict get $results $k] <= 0} {
            fail "results $k missing or not a positive number"
        }
    }
    set f [dict get $results fmax_Hz]
    set ff [dict get $results fmax_fail_Hz]
    return [dict create below [expr {$f * (1.0 - $tol)}] above [expr {$ff * (1.0 + $tol)}] \
        at_fmax [expr {double($f)}] at_fail [expr {double($ff)}]]
}

# The rate circuit of the stimulus at F for point TAG: its instances on
# nets suffixed with the tag, the cosine clock as behavioural sources
# (ck = cm - a cos(2 pi f t), ckn = cm + a cos(2 pi f t)), the rated load on
# q/qn and the output started high (the other state than scl_bench's).
proc ::wsd::xc::rate_circuit {tag cell stim c f vhi vlo ohi olo load} {
    set cm [expr {0.5 * ($vhi + $vlo)}]
    set a [expr {0.5 * ($vhi - $vlo)}]
    set s [format "BCK%s ck%s 0 V=%.6g-%.6g*cos(2*3.141592653589793*%.9g*time)\n" $tag $tag $cm $a $f]
    append s [format "BCKN%s ckn%s 0 V=%.6g+%.6g*cos(2*3.141592653589793*%.9g*time)\n" $tag $tag $cm $a $f]
    set vdd [dict get $c vdd]
    append s "VSUP$tag vdd$tag 0 $vdd\n"
    dict for {name conn} [dict get $stim rate_instances] {
        set nets {}
        dict for {p n} $conn { lappend nets [list $p $n$tag] }
        append s [instance X$name$tag $cell vdd$tag vbias$tag $nets $tag]
    }
    append s "CLQ$tag q$tag 0 $load\nCLQN$tag qn$tag 0 $load\n"
    return $s
}

# One deck, one rate circuit per point ({tag f} ...), each with its own
# clock, supply and bias node vbias<tag> (HEAD from deck_head with those).
proc ::wsd::xc::toggle_deck {head cell stim c vhi vlo ohi olo load points} {
    variable toggle_check
    set def $::wsd::sim::toggle
    set periods [expr {[dict get $def warmup_periods] + [dict get $def count_periods]}]
    set s $head
    append s "* Toggle bracket: the rate circuit of cells/$cell/stimulus.tcl, output starting high.\n"
    set fmin 1e300
    set fmax 0
    set cols {}
    set ic {}
    foreach {tag f} $points {
        append s [rate_circuit $tag $cell $stim $c $f $vhi $vlo $ohi $olo $load]
        lappend ic "v(q$tag)=$ohi v(qn$tag)=$olo"
        set fmin [expr {min($fmin, $f)}]
        set fmax [expr {max($fmax, $f)}]
        lappend cols v(q$tag) v(qn$tag)
    }
    append s ".ic [join $ic]\n"
    set step [expr {1.0 / $fmax / [dict get $toggle_check steps_per_period]}]
    append s [transient $step [expr {($periods + 0.5) / $fmin}] toggle.txt $cols]
    return $s
}

# DC differential value from the settled static levels (q_high qn_high
# q_low qn_low): the larger |V(Q) - V(QN)| of the two states.
proc ::wsd::xc::dc_differential {levels} {
    set a [expr {[dict get $levels q_high] - [dict get $levels qn_high]}]
    set b [expr {[dict get $levels qn_low] - [dict get $levels q_low]}]
    if {$a <= 0 || $b <= 0} { fail "static differential output not positive: [format %.4g $a] V, [format %.4g $b] V" }
    return [expr {$a > $b ? $a : $b}]
}

# Verdict of one rate circuit from its waveforms: "divides correctly" by
# scl_lib's judge (divide_events, divide_verdict: every zero crossing of
# V(q) - V(qn) in the counted periods, the half-period peaks) against this
# bench's own pattern, not the Verilog model: the output started high and
# toggles at each rising clock crossing T/4 + mT, so it is high at mT for
# even m. Beside it the fixed-phase reading at t = mT: the bits that
# differ from that pattern. Returns divide_verdict's dict with mismatches
# and vdiff_V (the fixed-phase samples).
proc ::wsd::xc::toggle_measure {ts q qn f dc_diff} {
    set def $::wsd::sim::toggle
    set T [expr {1.0 / $f}]
    set warm [dict get $def warmup_periods]
    set n [dict get $def count_periods]
    set vd [lmap a $q b $qn {expr {$a - $b}}]
    set windows [::wsd::sim::divide_windows $f]
    set levels {}
    set bad 0
    set vs {}
    for {set m $warm} {$m <= $warm + $n} {incr m} {
        set high [expr {$m % 2 == 0}]
        lappend levels $high
        set v [value_at $ts $vd [expr {$m * $T}]]
        lappend vs [format %.5f $v]
        if {($v > 0) != $high} { incr bad }
    }
    set ev [::wsd::sim::divide_events $ts $vd [lindex $windows 0 0] [lindex $windows end 1] [::wsd::sim::divide_band $dc_diff]]
    set r [::wsd::sim::divide_verdict $ev $windows $levels $dc_diff]
    return [dict merge $r [dict create mismatches $bad vdiff_V $vs]]
}

proc ::wsd::xc::ghz {f} { return [format %.4f [expr {$f / 1e9}]] }

# The bracket check: {STATUS label detail} lines from the results and the
# verdicts (dict point -> verdict with pass, periods_wrong, ratio) at the
# points of toggle_points.
proc ::wsd::xc::toggle_compare {results verdicts} {
    variable toggle_check
    set tol [dict get $toggle_check tol_rel]
    set out {}
    set pts [toggle_points $results]
    set f [dict get $results fmax_Hz]
    set ff [dict get $results fmax_fail_Hz]
    if {$ff > $f && ($ff - $f) <= $tol * $f} {
        lappend out [list PASS "toggle bracket" "results: passes at [ghz $f] GHz, fails at [ghz $ff] GHz, [format %.3f [expr {100.0 * ($ff - $f) / $f}]] % apart (at most [expr {100 * $tol}] %)"]
    } else {
        lappend out [list FAIL "toggle bracket" "results: passes at [ghz $f] GHz, fails at [ghz $ff] GHz: not a failing frequency above fmax within [expr {100 * $tol}] % of it"]
    }
    foreach {point want label} {below 1 "toggle below fmax" above 0 "toggle above failing frequency"} {
        set v [dict get $verdicts $point]
        set got [dict get $v pass]
        set what [format "%s at %s GHz (%s %g %%): %d counted period(s) wrong, amplitude %.1f %% of DC" \
            [expr {$got ? "passes" : "fails"}] [ghz [dict get $pts $point]] \
            [expr {$want ? "fmax -" : "failing frequency +"}] [expr {100 * $tol}] \
            [dict get $v periods_wrong] [expr {100.0 * [dict get $v ratio]}]]
        lappend out [list [expr {$got == $want ? "PASS" : "FAIL"}] $label "$what, must [expr {$want ? "pass" : "fail"}]"]
    }
    foreach {point label} {at_fmax "toggle at fmax" at_fail "toggle at failing frequency"} {
        set v [dict get $verdicts $point]
        lappend out [list INFO $label [format "%s at %s GHz: %d counted period(s) wrong, amplitude %.1f %% of DC (information only; the gate is the bracket widened by %g %%)" \
            [expr {[dict get $v pass] ? "passes" : "fails"}] [ghz [dict get $pts $point]] \
            [dict get $v periods_wrong] [expr {100.0 * [dict get $v ratio]}] [expr {100 * $tol}]]]
    }
    return $out
}

# The results' toggle search must have used scl_lib's definition (the
# search bounds and steps may differ). Returns "" or what differs.
proc ::wsd::xc::toggle_definition_diff {results} {
    if {![dict exists $results fmax_search] || [catch {dict size [dict get $results fmax_search]}]} {
        return "results lack fmax_search"
    }
    set diffs {}
    dict for {k v} [::wsd::sim::toggle_definition 0 0 0] {
        if {$k in {lo_Hz hi_Hz steps}} continue
        if {![dict exists $results fmax_search $k]} { lappend diffs "$k missing"; continue }
        set r [dict get $results fmax_search $k]
        if {[::wsd::sim::is_number $v] ? (![::wsd::sim::is_number $r] || $r != $v) : $r ne $v} {
            lappend diffs "$k $r, definition $v"
        }
    }
    return [join $diffs "; "]
}

# ---------------------------------------------------------------- waveforms

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header "time NAME ...", then rows of numbers. Every row must hold one
# finite number per column and time must not run backwards.
# Returns a dict: column name (lower case) -> list of values.
proc ::wsd::xc::read_wrdata {path names} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set rows [split [string trim $text] \n]
    set header [string tolower [regexp -all -inline {\S+} [lindex $rows 0]]]
    set want [string tolower [linsert $names 0 time]]
    if {$header ne $want} { fail "$path: header '$header', expected '$want'" }
    set ncol [llength $want]
    for {set i 0} {$i < $ncol} {incr i} { set col($i) {} }
    set n 1
    set last -1e300
    foreach row [lrange $rows 1 end] {
        incr n
        set v [regexp -all -inline {\S+} $row]
        if {[llength $v] != $ncol} { fail "$path line $n: [llength $v] values, expected $ncol" }
        for {set i 0} {$i < $ncol} {incr i} {
            if {![::wsd::sim::is_number [lindex $v $i]]} {
                fail "$path line $n: '[lindex $v $i]' is not a number"
            }
            lappend col($i) [lindex $v $i]
        }
        if {[lindex $v 0] < $last} { fail "$path line $n: time runs backwards" }
        set last [lindex $v 0]
    }
    if {$n < 3} { fail "$path: no data rows" }
    set d {}
    set i 0
    foreach name $want { dict set d $name $col($i); incr i }
    return $d
}

# Value of the piecewise-linear waveform at time t.
proc ::wsd::xc::value_at {ts ys t} {
    set n [llength $ts]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} { fail "time $t s outside the waveform" }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 >= $t} {
            set t0 [lindex $ts [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$t1 == $t0} { return $y1 }
            return [expr {$y0 + double($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $ys end]
}

# Time average of the piecewise-linear waveform over [a, b] (trapezoids).
proc ::wsd::xc::window_mean {ts ys a b} {
    if {!($b > $a)} { fail "empty averaging window \[$a, $b\]" }
    if {$a < [lindex $ts 0] || $b > [lindex $ts end]} {
        fail "averaging window \[$a, $b\] s outside the waveform \[[lindex $ts 0], [lindex $ts end]\] s"
    }
    set pts [list [list $a [value_at $ts $ys $a]]]
    foreach t $ts y $ys {
        if {$t > $a && $t < $b} { lappend pts [list $t $y] }
    }
    lappend pts [list $b [value_at $ts $ys $b]]
    set area 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] t0 y0
        lassign [lindex $pts $i] t1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($b - $a)}]
}

# Mean over a window and its drift (second half's mean minus the first's).
proc ::wsd::xc::settled_mean {ts ys a b} {
    set mid [expr {0.5 * ($a + $b)}]
    return [list [window_mean $ts $ys $a $b] \
        [expr {[window_mean $ts $ys $mid $b] - [window_mean $ts $ys $a $mid]}]]
}

# First time at or after `from` where the waveform crosses `level` going
# up (rise) or down (fall), by linear interpolation; "" when it never does.
proc ::wsd::xc::crossing {ts ys level dir from} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 < $from} continue
        set t0 [lindex $ts [expr {$i - 1}]]
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        set hit [expr {$dir eq "rise" ? ($y0 < $level && $y1 >= $level) : ($y0 > $level && $y1 <= $level)}]
        if {!$hit} continue
        set t [expr {$t0 + double($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        if {$t >= $from} { return $t }
    }
    return ""
}


# ---------------------------------------------------------------- bias and tail current

namespace eval ::wsd::xc {
    # Bias: this bench finds VBIAS its own way, for the same replica path
    # as scl_bench (the description's "bias"): a DC sweep of the tail's
    # gate over its own copy of the path, in sweep_count steps from 0 to
    # VDD (1 mV at 1.2 V), with the top drain held by a voltage source at
    # VDD less the design swing and the other gates at the CML high level
    # (a lone device: gate and drain swept together, diode-connected); the
    # gate voltage where the path current equals I_B, interpolated. scl_bench
    # closes a loop with a bounded amplifier instead. The two agree to well
    # under 0.1 mV (its amplifier leaves the drain under 1 mV high, the
    # interpolation errs by microvolts); vbias_abs_V, 2 mV, fails 10 mV by 5x.
    # Tail current error (the supply current of a static state over the
    # tails, against I_B; the larger in magnitude of the two states): from
    # this bench's own static levels; within tail_error_abs (1 percentage
    # point), where the two benches' supply currents agree to about 0.01 %.
    variable bias_check [dict create sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01]
}

# The bias sweep deck at corner C: the copies XP1.. of BIAS's replica path
# (top to bottom), the top drain on VTOP at OLO, the gates but the tail's on
# VHI, the tail's gate on the swept source VG; the path current through the
# ammeter VAMM. Returns {deck columns}.
proc ::wsd::xc::bias_sweep_deck {title corner c bias vhi olo} {
    variable bias_check
    set s "* $title, corner $corner (whetstone-div specification, sections 2, 4 and 8.3)\n"
    append s "* generated by flow/sim/crosscheck_scl.tcl\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n"
    append s ".lib cornerRES.lib [dict get $c res]\n"
    append s ".temp [dict get $c temp]\n"
    set devs [dict get $bias replica]
    set n [llength $devs]
    append s "* Replica [join [lmap d $devs {dict get $d name}] { -> }], top to bottom; the tail's gate swept.\n"
    append s "VG g 0 0\n"
    if {$n > 1} { append s [format "VTOP top 0 %.6g\nVHI hi 0 %.6g\n" $olo $vhi] }
    set d [expr {$n > 1 ? "top" : "g"}]
    for {set k 1} {$k <= $n} {incr k} {
        set dev [lindex $devs [expr {$k - 1}]]
        set params {}
        dict for {key v} [dict get $dev params] {
            lappend params [expr {[string tolower $key] in {w l} ? "$key=${v}e-6" : "$key=$v"}]
        }
        set src [expr {$k == $n ? "bot" : "m$k"}]
        append s "XP$k $d [expr {$k == $n ? "g" : "hi"}] $src 0 [dict get $dev model] [join $params]\n"
        set d $src
    }
    append s "VAMM bot 0 0\n"
    set vdd [dict get $c vdd]
    append s ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append s [format "dc VG 0 %s %.9g\n" $vdd [expr {double($vdd) / [dict get $bias_check sweep_count]}]]
    append s "wrdata bias.txt v(g) i(vamm)\nquit\n.endc\n.end\n"
    return [list $s {v(g) i(vamm)}]
}

# VBIAS from the sweep's columns (dict: v(g), i(vamm)): the gate voltage
# where the path current first reaches IB, interpolated between the two
# sweep points around it. Fails when it never does, or is at IB already at
# the sweep's start.
proc ::wsd::xc::bias_from_sweep {cols ib} {
    set vg [dict get $cols v(g)]
    set id [dict get $cols i(vamm)]
    if {[llength $vg] < 2} { fail "bias sweep: [llength $vg] points" }
    if {[lindex $id 0] >= $ib} { fail "bias sweep: the path carries [lindex $id 0] A at its start, already I_B" }
    for {set k 1} {$k < [llength $vg]} {incr k} {
        set i1 [lindex $id $k]
        if {$i1 >= $ib} {
            set i0 [lindex $id [expr {$k - 1}]]
            set v0 [lindex $vg [expr {$k - 1}]]
            return [expr {$v0 + ([lindex $vg $k] - $v0) * ($ib - $i0) / double($i1 - $i0)}]
        }
    }
    fail [format "bias sweep: the path carries %.4g A at most (gate at %.4g V), never I_B %.4g A" [lindex $id end] [lindex $vg end] $ib]
}

# Reads ngspice's wrdata of a DC sweep (its first column the sweep's
# scale, then NAMES), like read_wrdata; returns a dict column -> values.
proc ::wsd::xc::read_sweep {path names} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set rows [split [string trim $text] \n]
    set header [string tolower [lrange [regexp -all -inline {\S+} [lindex $rows 0]] 1 end]]
    if {$header ne [string tolower $names]} { fail "$path: columns '$header', expected '$names'" }
    set d {}
    foreach name $names { dict set d [string tolower $name] {} }
    set n 1
    foreach row [lrange $rows 1 end] {
        incr n
        set v [regexp -all -inline {\S+} $row]
        if {[llength $v] != [llength $names] + 1} { fail "$path line $n: [llength $v] values, expected [expr {[llength $names] + 1}]" }
        foreach name $names x [lrange $v 1 end] {
            if {![::wsd::sim::is_number $x]} { fail "$path line $n: '$x' is not a number" }
            dict lappend d [string tolower $name] $x
        }
    }
    if {$n < 3} { fail "$path: no data rows" }
    return $d
}

# Tail current error from the supply currents drawn in the two static
# states (positive), NTAILS tails and I_B: {high E low E error E}, error
# the one of greater magnitude.
proc ::wsd::xc::tail_error_figure {i_high i_low ntails ib} {
    set eh [expr {$i_high / double($ntails) / $ib - 1.0}]
    set el [expr {$i_low / double($ntails) / $ib - 1.0}]
    return [dict create high $eh low $el error [expr {abs($eh) >= abs($el) ? $eh : $el}]]
}

# The bias and tail-current comparisons: {STATUS label detail} lines from
# this bench's VBIAS and tail current error and the results' vbias_V and
# tail_current_error.
proc ::wsd::xc::bias_compare {vbias tail_error results} {
    variable bias_check
    set out {}
    foreach {key label m tol} [list vbias_V "bias VBIAS" $vbias [dict get $bias_check vbias_abs_V] \
            tail_current_error "tail current error" $tail_error [dict get $bias_check tail_error_abs]] {
        if {![dict exists $results $key] || ![::wsd::sim::is_number [dict get $results $key]]} {
            lappend out [list FAIL $label "results value missing or not a number"]
            continue
        }
        set r [dict get $results $key]
        set dev [expr {abs($r - $m)}]
        if {$key eq "vbias_V"} {
            set text [format "cross-check %.4f V, results %.4f V, off by %.2f mV (tolerance %g mV)" $m $r [expr {1e3 * $dev}] [expr {1e3 * $tol}]]
        } else {
            set text [format "cross-check %+.2f %%, results %+.2f %%, off by %.2f percentage points (tolerance %g)" \
                [expr {100 * $m}] [expr {100 * $r}] [expr {100 * $dev}] [expr {100 * $tol}]]
        }
        lappend out [list [expr {$dev <= $tol ? "PASS" : "FAIL"}] $label $text]
    }
    return $out
}

# ---------------------------------------------------------------- input sensitivity and self-oscillation
# The independent check of flow/sim/sensitivity_bench.tcl's figures
# (flow/sim/crosscheck_sensitivity.tcl; whetstone-div specification,
# §4). Its own decks (the cosine clock as behavioural sources, each
# check point a circuit of its own with its own bias replica, time step a
# 100th of the period where the bench uses a 128th), its own measure (the
# wrdata waveforms above, the output starting high, its own expected bits:
# toggle_measure) and its own self-oscillation bench (CK and CKN on one
# node of one source, the output starting high, single-ended crossings of
# Q about its own middle level, another warm-up and count).
#
# Margins of the amplitude check, per frequency: it must pass at the
# table's least amplitude plus m(a) and fail at the greatest failing
# amplitude less m(a), m(a) = max(margin_rel * a, margin_abs_V). Why: the
# two benches differ in start state, sources and time step: their
# amplitude ratios at one point differ by about 1e-4 of DC (the toggle
# rate's cross-check on the extracted divider cell), and near a threshold
# the ratio moves by about 1 % of DC per mV (the same cell, typ, 4 GHz),
# so the thresholds differ by well under 1 mV; 5 % or 2 mV covers that
# several times, while a factor of 2 (a +100 % / -50 % error) misses by
# far wherever the least amplitude is a few times the bisection's
# resolution plus the margin (sens_claim_caught says where; the table
# names the points where it is not). A frequency that does not divide at
# the §4 amplitude must fail at that amplitude itself: no amplitude below
# it follows from that claim, since at low frequencies the verdict is not
# monotonic in the amplitude (the extracted divider cell at typ, 0.5 GHz:
# least |V(Q) - V(QN)| 32 % of DC at 0.15 V, 42 % at 0.19 V, 22 % at
# 0.20 V, 97 % at 0.25 V), and the line printed gives the amplitude ratio
# there, so a verdict near 50 % shows.
# Self-oscillation: the frequency within osc_tol_rel of the bench's (both
# measure the same steady oscillation over many periods; 2 % is many times
# the time-step and interpolation error), its amplitude within
# osc_amp_tol_rel (there the least half peak-to-peak of V(Q) - V(QN) per
# counted period, here half its peak-to-peak over the run's last half), and both
# benches agree on whether it oscillates. The run is osc_stop_periods
# periods of 1/fmax at osc_steps_per_period steps; warm-up and count in
# output periods; below osc_settled_ratio of the DC differential (half
# peak-to-peak of V(Q) - V(QN) over the run's last half) it does not
# oscillate.
namespace eval ::wsd::xc {
    variable sens_check [dict create margin_rel 0.05 margin_abs_V 2e-3 steps_per_period 100 \
        osc_tol_rel 0.02 osc_amp_tol_rel 0.10 osc_stop_periods 100 osc_steps_per_period 150 \
        osc_warmup_periods 6 osc_count_periods 12 osc_settled_ratio 0.05]
}

# The margin of an amplitude A.
proc ::wsd::xc::sens_margin {a} {
    variable sens_check
    return [expr {max([dict get $sens_check margin_rel] * abs($a), [dict get $sens_check margin_abs_V])}]
}

# The check points of one frequency of a sensitivity results dict (a point
# with f_Hz divides pass_V fail_V) at the §4 amplitude HI:
# {name amplitude want} with want 1 (must pass), 0 (must fail) or "" (information).
#   divides:         above  pass_V + m   must pass
#                    below  fail_V - m   must fail (left out when not above 0)
#   does not divide: at     HI           must fail
proc ::wsd::xc::sens_points {p hi} {
    foreach k {f_Hz divides fail_V} {
        if {![dict exists $p $k]} { fail "sensitivity point lacks $k" }
    }
    set out {}
    if {[dict get $p divides]} {
        set a [dict get $p pass_V]
        set b [dict get $p fail_V]
        foreach v [list $a $b] {
            if {![::wsd::sim::is_number $v] || $v < 0 || $v > $hi} { fail "sensitivity point amplitude '$v' not in \[0, $hi\] V" }
        }
        if {!($b < $a)} { fail "sensitivity point: failing amplitude $b V not below the passing one $a V" }
        lappend out above [expr {$a + [sens_margin $a]}] 1
        set lo [expr {$b - [sens_margin $b]}]
        if {$lo > 0} { lappend out below $lo 0 }
    } else {
        lappend out at [expr {double($hi)}] 0
    }
    return $out
}

# Would the check points of CLAIM (a point's divides pass_V fail_V) fail
# against a circuit whose true threshold lies anywhere in TRUTH's bracket
# (fail_V, pass_V] (above HI when it does not divide)? 1 when surely, 0 when
# not surely: a claim's pass point below the truth's failing amplitude
# fails, a claim's fail point at or above the truth's passing amplitude
# passes, and a claimed amplitude above HI is refused before any run.
proc ::wsd::xc::sens_claim_caught {claim truth hi} {
    # An amplitude above the §4 one is refused by the results reader.
    if {[dict get $claim divides] && [dict get $claim pass_V] > $hi} { return 1 }
    set tf [dict get $truth fail_V]
    set tp [expr {[dict get $truth divides] ? [dict get $truth pass_V] : ""}]
    foreach {name a want} [sens_points $claim $hi] {
        if {$want eq ""} continue
        if {$want == 1 && $a <= $tf} { return 1 }
        if {$want == 0 && $tp ne "" && $a >= $tp} { return 1 }
    }
    return 0
}

# A point scaled by FACTOR (a table off by that factor), for the table's
# statement of where such an error would be caught.
proc ::wsd::xc::sens_scaled {p factor} {
    if {![dict get $p divides]} { return $p }
    return [dict replace $p pass_V [expr {$factor * [dict get $p pass_V]}] fail_V [expr {$factor * [dict get $p fail_V]}]]
}

# One deck per frequency F: one rate circuit per check point ({tag
# amplitude} ...), each with its own cosine clock of that amplitude about
# the common mode CM, supply and bias node vbias<tag> (HEAD from deck_head
# with those), the output starting high; time step a steps_per_period-th
# of the period, toggle_stimulus's warm-up and count plus half a period;
# the waveforms to OUTFILE.
proc ::wsd::xc::sens_deck {head cell stim c f cm ohi olo load points outfile} {
    variable sens_check
    set def $::wsd::sim::toggle
    set periods [expr {[dict get $def warmup_periods] + [dict get $def count_periods]}]
    set s $head
    append s "* Sensitivity check at [format %.6g [expr {$f / 1e9}]] GHz: the rate circuit of cells/$cell/stimulus.tcl per amplitude, output starting high.\n"
    set ic {}
    set cols {}
    foreach {tag a} $points {
        append s "* point $tag: [format %.6g [expr {$a * 1e3}]] mV per side\n"
        append s [rate_circuit $tag $cell $stim $c $f [expr {$cm + $a}] [expr {$cm - $a}] $ohi $olo $load]
        lappend ic "v(q$tag)=$ohi v(qn$tag)=$olo"
        lappend cols v(q$tag) v(qn$tag)
    }
    append s ".ic [join $ic]\n"
    set step [expr {1.0 / $f / [dict get $sens_check steps_per_period]}]
    append s [transient $step [expr {($periods + 0.5) / $f}] $outfile $cols]
    return [list $s $cols]
}

# The self-oscillation deck: the rate circuit with its clock nets (ck,
# ckn of the stimulus) both on node cmO, held at CM by one source; output
# starting high; osc_stop_periods periods of 1/FMAX.
proc ::wsd::xc::osc_deck {head cell stim c fmax cm ohi olo load} {
    variable sens_check
    set tag O
    set s $head
    append s "* Self-oscillation: CK and CKN of the rate circuit of cells/$cell/stimulus.tcl on one node at the common mode.\n"
    append s "VCM$tag cm$tag 0 $cm\n"
    append s "VSUP$tag vdd$tag 0 [dict get $c vdd]\n"
    dict for {name conn} [dict get $stim rate_instances] {
        set nets {}
        dict for {p n} $conn { lappend nets [list $p [expr {$n in {ck ckn} ? "cm$tag" : "$n$tag"}]] }
        append s [instance X$name$tag $cell vdd$tag vbias$tag $nets $tag]
    }
    append s "CLQ$tag q$tag 0 $load\nCLQN$tag qn$tag 0 $load\n"
    append s ".ic v(q$tag)=$ohi v(qn$tag)=$olo\n"
    set step [expr {1.0 / $fmax / [dict get $sens_check osc_steps_per_period]}]
    set cols [list v(q$tag) v(qn$tag)]
    append s [transient $step [expr {[dict get $sens_check osc_stop_periods] / $fmax}] osc.txt $cols]
    return [list $s $cols]
}

# Self-oscillation from the waveforms of Q and QN (TS, Q, QN) against the
# DC differential DC_DIFF: over the run's last half, Q's middle level and
# the half peak-to-peak of V(Q) - V(QN); below osc_settled_ratio of DC_DIFF
# it does not oscillate. Else Q's rising crossings of its middle level
# (each after the falling one before it), the first osc_warmup_periods
# skipped, the frequency from the next osc_count_periods periods.
# Returns {oscillates 0|1 f_Hz F amplitude_V A} or fails when there are
# too few crossings.
proc ::wsd::xc::osc_measure {ts q qn dc_diff} {
    variable sens_check
    set t0 [expr {0.5 * ([lindex $ts 0] + [lindex $ts end])}]
    set qhi ""; set qlo ""; set dhi ""; set dlo ""
    foreach t $ts a $q b $qn {
        if {$t < $t0} continue
        set d [expr {$a - $b}]
        if {$qhi eq "" || $a > $qhi} { set qhi $a }
        if {$qlo eq "" || $a < $qlo} { set qlo $a }
        if {$dhi eq "" || $d > $dhi} { set dhi $d }
        if {$dlo eq "" || $d < $dlo} { set dlo $d }
    }
    set amp [expr {0.5 * ($dhi - $dlo)}]
    if {$amp < [dict get $sens_check osc_settled_ratio] * $dc_diff} {
        return [dict create oscillates 0 amplitude_V $amp]
    }
    set mid [expr {0.5 * ($qhi + $qlo)}]
    set xs {}
    set from [lindex $ts 0]
    while 1 {
        set x [crossing $ts $q $mid rise $from]
        if {$x eq ""} break
        lappend xs $x
        set y [crossing $ts $q $mid fall $x]
        if {$y eq ""} break
        set from $y
    }
    set w [dict get $sens_check osc_warmup_periods]
    set k [dict get $sens_check osc_count_periods]
    if {[llength $xs] < $w + $k + 1} {
        fail "self-oscillation: [llength $xs] rising crossings of Q at [format %.4f $mid] V, [expr {$w + $k + 1}] needed"
    }
    set ta [lindex $xs $w]
    set tb [lindex $xs [expr {$w + $k}]]
    return [dict create oscillates 1 f_Hz [expr {$k / ($tb - $ta)}] amplitude_V $amp mid_V $mid crossings [llength $xs]]
}

# {STATUS label detail} lines of one frequency: the check points of the
# results' point P at HI against this bench's VERDICTS (name -> verdict).
proc ::wsd::xc::sens_compare {p hi verdicts} {
    set f [format %.4g [expr {[dict get $p f_Hz] / 1e9}]]
    set out {}
    set claim [expr {[dict get $p divides] ? [format "least amplitude %.2f mV, fails at %.2f mV" \
        [expr {1e3 * [dict get $p pass_V]}] [expr {1e3 * [dict get $p fail_V]}]] : "does not divide at [format %.3f $hi] V"}]
    foreach {name a want} [sens_points $p $hi] {
        if {![dict exists $verdicts $name]} { lappend out [list FAIL "sensitivity $f GHz $name" "no verdict"]; continue }
        set v [dict get $verdicts $name]
        set got [dict get $v pass]
        set what [format "results: %s; this bench %s at %.2f mV per side (%d counted period(s) wrong, amplitude %.1f %% of DC)" \
            $claim [expr {$got ? "passes" : "fails"}] [expr {1e3 * $a}] [dict get $v periods_wrong] [expr {100.0 * [dict get $v ratio]}]]
        if {$want eq ""} {
            lappend out [list INFO "sensitivity $f GHz $name" "$what (information only)"]
        } else {
            lappend out [list [expr {$got == $want ? "PASS" : "FAIL"}] "sensitivity $f GHz $name" "$what, must [expr {$want ? "pass" : "fail"}]"]
        }
    }
    if {[dict get $p divides] && [llength [sens_points $p $hi]] == 3} {
        lappend out [list INFO "sensitivity $f GHz below" "results: $claim; the failing amplitude less its margin is not above 0 V: nothing below it to check"]
    }
    return $out
}

# {STATUS label detail} of the self-oscillation: the results' verdict O
# (oscillates, f_Hz, amplitude_V) against this bench's M.
proc ::wsd::xc::osc_compare {o m} {
    variable sens_check
    set out {}
    if {[dict get $o oscillates] != [dict get $m oscillates]} {
        return [list [list FAIL "self-oscillation" [format "results: %s; this bench: %s" \
            [expr {[dict get $o oscillates] ? "oscillates" : "does not oscillate"}] \
            [expr {[dict get $m oscillates] ? "oscillates" : "does not oscillate"}]]]]
    }
    if {![dict get $o oscillates]} {
        return [list [list PASS "self-oscillation" "neither bench oscillates (this bench: [format %.2f [expr {1e3 * [dict get $m amplitude_V]}]] mV)"]]
    }
    foreach {key label unit scale tol} {f_Hz "self-oscillation frequency" GHz 1e-9 osc_tol_rel amplitude_V "self-oscillation amplitude" mV 1e3 osc_amp_tol_rel} {
        lassign [compare_figure [dict get $m $key] [dict get $o $key] [dict get $sens_check $tol]] ok dev tl
        lappend out [list [expr {$ok ? "PASS" : "FAIL"}] $label [format "this bench %.4g %s, results %.4g %s, off by %.2f %% (tolerance %g %%)" \
            [expr {[dict get $m $key] * $scale}] $unit [expr {[dict get $o $key] * $scale}] $unit \
            [expr {100.0 * $dev / abs([dict get $m $key])}] [expr {100 * [dict get $sens_check $tol]}]]]
    }
    return $out
}

# ---------------------------------------------------------------- a cross-check run's verdicts
# The scripts crosscheck_scl.tcl and crosscheck_sensitivity.tcl import
# these (namespace import ::wsd::xc::run::*) after setting `script` to
# their name: one PASS/FAIL/INFO line per check, a closing count, and the
# summary file crosscheck.tcl that states PASS only when something was
# checked and nothing failed.
namespace eval ::wsd::xc::run {
    variable script crosscheck
    variable checks 0
    variable failed 0
    namespace export report finish stop write_file run_ngspice
}
proc ::wsd::xc::run::report {status what detail} {
    variable checks
    variable failed
    if {$status ne "INFO"} { incr checks }
    if {$status eq "FAIL"} { incr failed }
    puts "$status $what: $detail"
}
# Ends the run (a DIR of "" writes no summary).
proc ::wsd::xc::run::finish {dir corner summary} {
    variable script
    variable checks
    variable failed
    set status [expr {$failed || !$checks ? "FAIL" : "PASS"}]
    if {$dir ne ""} {
        dict set summary status $status
        dict set summary corner $corner
        ::wsd::sim::write_results [file join $dir crosscheck.tcl] $summary
    }
    puts "$script: $corner: $checks checks, $failed failed"
    exit [expr {$status eq "PASS" ? 0 : 1}]
}
proc ::wsd::xc::run::stop {dir corner what msg} {
    report FAIL $what $msg
    finish $dir $corner {}
}
proc ::wsd::xc::run::write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}
# Runs ngspice on DIR/NAME.sp; a failure or an error line in the log stops
# the run (the cross-check's own runner, apart from the benches').
proc ::wsd::xc::run::run_ngspice {dir corner name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout 300 ngspice -b $name.sp > $log 2>@1} msg]
    cd $here
    if {$rc} { stop $dir $corner "ngspice $name" "ngspice on $dir/$name.sp failed ($msg); see $log" }
    set f [open $log r]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed!|singular|timestep too small} $line]} {
            stop $dir $corner "ngspice $name" "ngspice on $dir/$name.sp reported '[string trim $line]'; see $log"
        }
    }
}
