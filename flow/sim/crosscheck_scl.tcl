# Independent cross-check of scl_bench's figures for an SCL cell
# (whetstone-div specification, §4 table figures, §8.3).
#
#   tclsh flow/sim/crosscheck_scl.tcl --cell CELL [--params P] --netlist NETLIST
#                                     --corner CORNER --rundir DIR --results RESULTS.tcl
#
# Runs its own benches (decks and measures in flow/sim/crosscheck_scl_lib.tcl,
# none shared with scl_bench.tcl) on NETLIST at CORNER and compares each
# figure of RESULTS.tcl (scl_bench's output for the same cell, netlist and
# corner):
#   swing         settled single-ended output levels of one copy per static
#                 state of the stimulus in a transient (scl_bench: .op)
#   bias          VBIAS by a DC sweep of the tail's gate over its own copy of
#                 the description's replica path, interpolated where the
#                 path carries I_B (scl_bench: a bounded amplifier closing
#                 the loop in an .op); its decks use its own value
#   supply        average current through a 0 V ammeter in each copy's
#                 supply over the same windows, the greater of the two
#   tail current  each static state's supply current over the devices on
#   error         the bias port, against I_B, the larger in magnitude
#   clock-to-     a single-event transient per edge (from the event's static
#   output        state: the clock falls where it is high, the event's
#                 inputs change, the clock rises once), from the 50 %
#                 crossing of the single-ended clock to the mean of the
#                 times at which the single-ended outputs cross the middle
#                 of their own settled levels; scl_bench uses the
#                 differential crossings in its long sequence
#   toggle rate   a bracket check of scl_bench's maximum toggle rate with
#                 the output starting in the other state, its own deck,
#                 sources and waveform measure: passes at fmax - 1 %, fails
#                 at the reported failing frequency + 1 %, and the reported
#                 bracket is no wider than 1 % (tol_rel of
#                 ::wsd::xc::toggle_check, with its reasons); the verdicts
#                 at the reported pair itself are printed as INFO
# Tolerances: crosscheck_scl_lib.tcl (::wsd::xc::tolerances and, for the
# bias and the tail current, ::wsd::xc::bias_check, with reasons).
# Bench conditions (tail current, load, input edge) are those RESULTS.tcl
# records, so the figures are checked under the conditions they claim.
# Writes into DIR: .spiceinit, xc_cell.spice, bias.sp, levels.sp, event.sp,
# toggle.sp, their logs and waveform text, and crosscheck.tcl (a dict:
# status PASS/FAIL, corner, netlist, results, tolerances, measured, the
# checked figures and the toggle bracket's points and verdicts).
# Prints one PASS/FAIL line per figure (INFO where a rise/fall swap cannot
# be told apart) and a closing count. Exit 0 when every figure agrees; 1 on
# any miss, an unreadable or garbled input, a missing tool or an ngspice
# failure; 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here crosscheck_scl_lib.tcl]

proc usage {msg} {
    puts stderr "crosscheck_scl: $msg"
    puts stderr "usage: tclsh flow/sim/crosscheck_scl.tcl --cell CELL \[--params P\] --netlist NETLIST --corner CORNER --rundir DIR --results RESULTS.tcl"
    exit 2
}

set opts {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --cell - --params - --netlist - --corner - --rundir - --results {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {cell netlist corner rundir results} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}

# Verdict lines, the summary and ngspice runs (crosscheck_scl_lib.tcl).
set ::wsd::xc::run::script crosscheck_scl
namespace import ::wsd::xc::run::*

set corner [dict get $opts corner]
set dir [file normalize [dict get $opts rundir]]
set netlist [file normalize [dict get $opts netlist]]
set respath [file normalize [dict get $opts results]]
file mkdir $dir
# A failed run must not leave an older run's outputs looking valid.
foreach f {crosscheck.tcl bias.txt bias.log levels.txt event.txt toggle.txt levels.log event.log toggle.log} {
    file delete -force [file join $dir $f]
}

# ---- inputs
set cell [dict get $opts cell]
if {[catch {::wsd::sim::load_limits} limits]} { stop $dir $corner "limits" $limits }
if {[catch {::wsd::sim::corner_info $limits $corner} c]} { stop $dir $corner "corner" $c }
if {[catch {
    set params [::wsd::cell::params $cell [expr {[dict exists $opts params] ? [dict get $opts params] : {}}]]
    set stim [::wsd::sim::stimulus $cell]
    set bias [::wsd::cell::bias $cell $params]
    lassign [::wsd::sim::output_pair $cell] qname qnname
} msg]} { stop $dir $corner "cell" $msg }
if {[catch {::wsd::sim::read_results $respath} res]} { stop $dir $corner "read results" $res }
foreach k {ib_A load_F} {
    if {![dict exists $res $k] || ![::wsd::sim::is_number [dict get $res $k]] || [dict get $res $k] <= 0} {
        stop $dir $corner "read results" "$respath: bench condition $k missing or not a positive number"
    }
}
report PASS "read results" [::wsd::sim::project_path $respath]
if {[dict get $res cell] ne $cell} { stop $dir $corner "same cell" "results are of '[dict get $res cell]', the cross-check runs $cell" }
set defdiff [::wsd::xc::toggle_definition_diff $res]
if {$defdiff ne ""} {
    stop $dir $corner "toggle definition" "$respath: the toggle search did not use the bench definition of scl_lib.tcl: $defdiff"
}
if {[catch {::wsd::xc::toggle_points $res} toggle_points]} { stop $dir $corner "read results" "$respath: $toggle_points" }
if {[dict get $res corner] ne $corner} {
    stop $dir $corner "same corner" "results are for corner '[dict get $res corner]', the cross-check runs $corner"
}
if {[file normalize [dict get $res netlist]] ne $netlist} {
    stop $dir $corner "same netlist" "results are of '[dict get $res netlist]', the cross-check runs $netlist"
}
report PASS "same cell, corner and netlist" "$cell, $corner, [::wsd::sim::project_path $netlist]"
if {![file readable $netlist]} { stop $dir $corner "netlist" "netlist missing or unreadable: $netlist" }

set vdd [dict get $c vdd]
# CML levels of §4, from limits.tcl: common mode VDD - cm_below, +- amplitude.
set cm [expr {$vdd - [dict get $limits scl_input cm_below_vdd_V]}]
set amp [dict get $limits scl_input amplitude_per_side_V]
set vhi [expr {$cm + $amp}]
set vlo [expr {$cm - $amp}]
# Output start levels (.ic): VDD and VDD less the §4 design swing.
set ohi $vdd
set olo [expr {$vdd - [dict get $limits scl_swing design_V]}]
dict set bias current_A [dict get $res ib_A]
set load [dict get $res load_F]
set edge [dict get $res stimulus edge_s]
puts [format "crosscheck_scl: %s %s: tail current %g A, load %g F per output, input edges %g s, CML %.4g..%.4g V" \
    $cell $corner [dict get $bias current_A] $load $edge $vlo $vhi]

set f [open $netlist r]; set text [read $f]; close $f
if {[catch {::wsd::xc::netlist_for_ngspice $text $cell [::wsd::cell::ports $cell]} conv]} {
    stop $dir $corner "netlist" "$netlist: $conv"
}

# ---- tools
if {[catch {::wsd::sim::ngspice_ready} msg]} { stop $dir $corner "tools" $msg }

# ---- benches
write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/crosscheck_scl.tcl]
write_file [file join $dir xc_cell.spice] \
    "* $cell for ngspice, by flow/sim/crosscheck_scl.tcl from $netlist\n[dict get $conv spice]"
# The bias first: every deck below drives VBIAS at this bench's own value.
if {[catch {::wsd::xc::bias_sweep_deck "$cell cross-check, bias sweep" $corner $c $bias $vhi $olo} deck]} {
    stop $dir $corner "bias" $deck
}
write_file [file join $dir bias.sp] [lindex $deck 0]
run_ngspice $dir $corner bias
if {[catch {::wsd::xc::bias_from_sweep [::wsd::xc::read_sweep [file join $dir bias.txt] [lindex $deck 1]] \
        [dict get $bias current_A]} vbias]} { stop $dir $corner "bias" $vbias }
dict set bias vbias_V [format %.6g $vbias]
puts [format "crosscheck_scl: %s %s: VBIAS %.4f V from a sweep of the replica path %s" $cell $corner $vbias \
    [join [lmap d [dict get $bias replica] {dict get $d name}] { -> }]]
if {[catch {
    lassign [::wsd::xc::levels_deck [::wsd::xc::deck_head "$cell cross-check, static levels" $corner $c $bias {vbiasH vbiasL}] \
        $cell $stim $c $vhi $vlo $ohi $olo $edge $load] deck levels_cols
    write_file [file join $dir levels.sp] $deck
    lassign [::wsd::xc::event_deck [::wsd::xc::deck_head "$cell cross-check, single clock events" $corner $c $bias {vbiasR vbiasF}] \
        $cell $stim $c $vhi $vlo $ohi $olo $edge $load] deck event_cols
    write_file [file join $dir event.sp] $deck
    # Toggle bracket: one rate circuit per point, each with its own clock and bias.
    set toggle_tags {below B above A at_fmax F at_fail X}
    set pts {}
    set biases {}
    foreach {point tag} $toggle_tags {
        lappend pts $tag [dict get $toggle_points $point]
        lappend biases vbias$tag
    }
    write_file [file join $dir toggle.sp] [::wsd::xc::toggle_deck \
        [::wsd::xc::deck_head "$cell cross-check, toggle bracket" $corner $c $bias $biases] \
        $cell $stim $c $vhi $vlo $ohi $olo $load $pts]
} msg]} { stop $dir $corner "decks" $msg }
run_ngspice $dir $corner levels
run_ngspice $dir $corner event
run_ngspice $dir $corner toggle

# ---- measures
proc measure {dir vhi vlo edge q qn levels_cols event_cols} {
    set lv [::wsd::xc::read_wrdata [file join $dir levels.txt] $levels_cols]
    set t [dict get $lv time]
    lassign [dict get $::wsd::xc::levels win] a b
    set m {}
    foreach {state tag} {high h low l} {
        foreach {key col} [list q v([string tolower $q]$tag) qn v([string tolower $qn]$tag)] {
            lassign [::wsd::xc::settled_mean $t [dict get $lv $col] $a $b] v drift
            if {abs($drift) > $::wsd::xc::settle_V} {
                ::wsd::xc::fail "$key not settled in the $state state: drifts [format %.2g $drift] V"
            }
            dict set m ${key}_$state $v
        }
        lassign [::wsd::xc::settled_mean $t [dict get $lv i(vamm$tag)] $a $b] i drift
        if {abs($drift) > $::wsd::xc::settle_rel_I * abs($i)} {
            ::wsd::xc::fail "supply current not settled in the $state state: drifts [format %.2g $drift] A"
        }
        dict set m i_$state $i
    }
    set fig [::wsd::xc::swing_figures [dict get $m q_high] [dict get $m qn_high] [dict get $m q_low] [dict get $m qn_low]]
    dict set fig supply_A [::wsd::xc::supply_figure [dict get $m i_high] [dict get $m i_low]]
    dict set fig levels $m

    lassign $event_cols ckr qr qnr ckf qf qnf
    set ev [::wsd::xc::read_wrdata [file join $dir event.txt] $event_cols]
    set t [dict get $ev time]
    set te [dict get $::wsd::xc::event edge_s]
    set tck {}
    foreach {kind col} [list rise $ckr fall $ckf] {
        set x [::wsd::xc::crossing $t [dict get $ev [string tolower $col]] [expr {0.5 * ($vhi + $vlo)}] rise [expr {$te - $edge}]]
        if {$x eq ""} { ::wsd::xc::fail "the clock of the $kind event never crosses its 50 % level after [format %.3g $te] s" }
        dict set tck $kind $x
    }
    # Clock-to-output of an event: the mean of the times at which the true
    # and the complement output each cross the middle of their own settled
    # levels (high and low, taken after the rise and the fall event). One
    # output alone would not do: on an SCL cell the single-ended rise leads
    # the differential crossing by several ps and the fall lags by about as
    # much (the side losing current rises with R_L*C, the one gaining it
    # falls with I/C), so a one-output delay differs from scl_bench's
    # differential figure by more than the tolerance though both are right.
    # The mean of the two single-ended crossings measures the same event by
    # another method.
    set mids {}
    foreach {out hi_col lo_col} [list q $qr $qf qn $qnf $qnr] {
        set lvs {}
        foreach col [list $hi_col $lo_col] {
            lassign [::wsd::xc::settled_mean $t [dict get $ev [string tolower $col]] {*}[dict get $::wsd::xc::event win_after]] v d
            if {abs($d) > $::wsd::xc::settle_V} {
                ::wsd::xc::fail "$col not settled after the clock edge: drifts [format %.2g $d] V"
            }
            lappend lvs $v
        }
        lassign $lvs hi lo
        # Each event must move the output by at least half the static swing.
        if {$hi - $lo < 0.5 * [dict get $fig swing_V]} {
            ::wsd::xc::fail "output $out ends at [format %.4f $hi] V and [format %.4f $lo] V after the two events: not a switch of at least half the static swing [format %.4f [dict get $fig swing_V]] V"
        }
        dict set mids $out [list $hi $lo [expr {0.5 * ($hi + $lo)}]]
    }
    foreach {kind qcol qncol qndir} [list rise $qr $qnr fall fall $qf $qnf rise] {
        set rec [dict create t_ck_s [dict get $tck $kind]]
        set times {}
        foreach {out col dir} [list q $qcol $kind qn $qncol $qndir] {
            lassign [dict get $mids $out] hi lo mid
            set w [dict get $ev [string tolower $col]]
            # Start on the far side of the middle, a quarter swing away at least.
            set before [::wsd::xc::window_mean $t $w {*}[dict get $::wsd::xc::event win_before]]
            set away [expr {$dir eq "rise" ? $mid - $before : $before - $mid}]
            if {$away < 0.25 * ($hi - $lo)} {
                ::wsd::xc::fail "output $out before the $kind event is [format %.4f $before] V, not on the far side of its 50 % level [format %.4f $mid] V"
            }
            set tx [::wsd::xc::crossing $t $w $mid $dir [expr {$te - $edge}]]
            if {$tx eq ""} {
                ::wsd::xc::fail "output $out never crosses [format %.4f $mid] V going $dir after the clock edge of the $kind event"
            }
            lappend times $tx
            dict set rec ${out}_mid_V $mid
            dict set rec ${out}_before_V $before
            dict set rec ${out}_delay_s [expr {$tx - [dict get $tck $kind]}]
        }
        dict set fig delay_${kind}_s [expr {0.5 * ([lindex $times 0] + [lindex $times 1]) - [dict get $tck $kind]}]
        dict set fig event_$kind $rec
    }
    return $fig
}
if {[catch {measure $dir $vhi $vlo $edge $qname $qnname $levels_cols $event_cols} fig]} { stop $dir $corner "measure" $fig }
dict set fig tail [::wsd::xc::tail_error_figure [dict get $fig levels i_high] [dict get $fig levels i_low] \
    [llength [dict get $bias tails]] [dict get $bias current_A]]

proc measure_toggle {dir levels points tags} {
    set cols {}
    foreach {point tag} $tags { lappend cols v(q$tag) v(qn$tag) }
    set w [::wsd::xc::read_wrdata [file join $dir toggle.txt] $cols]
    set dc [::wsd::xc::dc_differential $levels]
    set verdicts {}
    foreach {point tag} $tags {
        dict set verdicts $point [::wsd::xc::toggle_measure [dict get $w time] [dict get $w v(q[string tolower $tag])] \
            [dict get $w v(qn[string tolower $tag])] [dict get $points $point] $dc]
    }
    return [list $dc $verdicts]
}
if {[catch {measure_toggle $dir [dict get $fig levels] $toggle_points $toggle_tags} tm]} { stop $dir $corner "measure toggle" $tm }
lassign $tm toggle_dc toggle_verdicts
puts [format "crosscheck_scl: %s %s measured: swing %.4f V (%s %.4f, %s %.4f), supply %.2f uA, clock-to-output rise %.2f ps, fall %.2f ps" \
    $cell $corner [dict get $fig swing_V] $qname [dict get $fig swing_q_V] $qnname [dict get $fig swing_qn_V] \
    [expr {[dict get $fig supply_A] * 1e6}] [expr {[dict get $fig delay_rise_s] * 1e12}] \
    [expr {[dict get $fig delay_fall_s] * 1e12}]]

puts [format "crosscheck_scl: %s toggle: DC differential %.4f V; %s" $corner $toggle_dc [join [lmap {point tag} $toggle_tags {
    format "%s %.4f GHz %s (%.1f %%)" $point [expr {[dict get $toggle_points $point] / 1e9}] \
        [expr {[dict get $toggle_verdicts $point pass] ? "pass" : "fail"}] [expr {100 * [dict get $toggle_verdicts $point ratio]}]
}] ", "]]

# ---- comparison
set order {}
foreach line [::wsd::xc::compare_all $fig $res] {
    lassign $line status what detail
    report $status "$what $corner" $detail
    if {$what eq "clock-to-output order"} { set order [list $status $detail] }
}

foreach line [::wsd::xc::toggle_compare $res $toggle_verdicts] {
    lassign $line status what detail
    report $status "$what $corner" $detail
}

foreach line [::wsd::xc::bias_compare [dict get $bias vbias_V] [dict get $fig tail error] $res] {
    lassign $line status what detail
    report $status "$what $corner" $detail
}

set measured {}
set checked {}
foreach k {swing_V swing_q_V swing_qn_V supply_A delay_rise_s delay_fall_s} {
    dict set measured $k [format %.6g [dict get $fig $k]]
    dict set checked $k [dict get $res $k]
}
foreach k {fmax_Hz fmax_fail_Hz} { dict set checked $k [dict get $res $k] }
dict set measured vbias_V [dict get $bias vbias_V]
dict set measured tail_current_error [format %.6g [dict get $fig tail error]]
foreach k {vbias_V tail_current_error} {
    dict set checked $k [expr {[dict exists $res $k] ? [dict get $res $k] : ""}]
}
set toggle_summary [dict create tol_rel [dict get $::wsd::xc::toggle_check tol_rel] \
    dc_diff_V [format %.6g $toggle_dc] points {} verdicts {}]
foreach {point tag} $toggle_tags {
    dict set toggle_summary points $point [dict get $toggle_points $point]
    set v [dict get $toggle_verdicts $point]
    dict set toggle_summary verdicts $point [dict create pass [dict get $v pass] \
        periods_wrong [dict get $v periods_wrong] mismatches [dict get $v mismatches] ratio [format %.4f [dict get $v ratio]]]
}
finish $dir $corner [dict create cell $cell netlist $netlist results $respath \
    tolerances $::wsd::xc::tolerances measured $measured checked $checked order $order \
    toggle $toggle_summary bias_check $::wsd::xc::bias_check \
    tail_current_errors [dict map {k v} [dict remove [dict get $fig tail] error] {format %.6g $v}] \
    levels [dict get $fig levels] event_rise [dict get $fig event_rise] event_fall [dict get $fig event_fall]]
