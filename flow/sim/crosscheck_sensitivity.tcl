# Independent cross-check of sensitivity_bench.tcl's figures for a divider
# (whetstone-div specification, §4: input sensitivity and
# self-oscillation; §8.3).
#
#   tclsh flow/sim/crosscheck_sensitivity.tcl --cell CELL [--params P] --netlist NETLIST
#        --corner CORNER --rundir DIR --results SENS_RESULTS.tcl --sim-results RESULTS.tcl
#        --xc-results CROSSCHECK.tcl
#
# SENS_RESULTS.tcl is sensitivity_bench's output for the cell, netlist and
# corner; RESULTS.tcl scl_bench's (its maximum toggle rate must be the one
# the sensitivity results were cut at, its tail current and load the bench
# conditions); CROSSCHECK.tcl crosscheck_scl.tcl's for the same corner,
# whose own VBIAS (its sweep of the replica path, not the bench's solve)
# biases every deck here. Runs its own benches (decks and measures in
# crosscheck_scl_lib.tcl, none shared with sensitivity_bench.tcl or
# scl_bench.tcl; margins and their reasons at ::wsd::xc::sens_check):
#   levels        its own DC differential, from one copy per static state
#                 settled in a transient (levels.sp)
#   sensitivity   per frequency one deck (sens_NN.sp), one rate circuit per
#                 check point with a cosine clock of that amplitude, the
#                 output starting high: passes at the least amplitude plus
#                 its margin, fails at the greatest failing one less its
#                 margin; a frequency that does not divide at the §4
#                 amplitude fails at that amplitude itself
#   self-osc.     CK and CKN on one node at the common mode (osc.sp):
#                 oscillates or not as the results say, frequency within 2 %,
#                 amplitude within 10 %
# Writes into DIR: .spiceinit, xc_cell.spice, the decks, their logs and
# waveforms, and crosscheck.tcl (status PASS/FAIL, corner, netlist,
# results, margins, the checked figures, its verdicts and measures).
# Prints one PASS/FAIL line per check (INFO lines are not gated), progress
# by count and a closing count. Exit 0 when every check agrees; 1 on any
# miss, an unreadable or garbled input, a missing tool or an ngspice
# failure; 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here crosscheck_scl_lib.tcl]
source [file join $here sensitivity_lib.tcl]

proc usage {msg} {
    puts stderr "crosscheck_sensitivity: $msg"
    puts stderr "usage: tclsh flow/sim/crosscheck_sensitivity.tcl --cell CELL \[--params P\] --netlist NETLIST --corner CORNER --rundir DIR --results SENS_RESULTS.tcl --sim-results RESULTS.tcl --xc-results CROSSCHECK.tcl"
    exit 2
}

set opts {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --cell - --params - --netlist - --corner - --rundir - --results - --sim-results - --xc-results {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {cell netlist corner rundir results sim-results xc-results} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}

# Verdict lines, the summary and ngspice runs (crosscheck_scl_lib.tcl).
set ::wsd::xc::run::script crosscheck_sensitivity
namespace import ::wsd::xc::run::*

set cell [dict get $opts cell]
set corner [dict get $opts corner]
set dir [file normalize [dict get $opts rundir]]
set netlist [file normalize [dict get $opts netlist]]
set sens_path [file normalize [dict get $opts results]]
set sim_path [file normalize [dict get $opts sim-results]]
file mkdir $dir
# A failed run must not leave an older run's outputs looking valid.
foreach f [glob -nocomplain -directory $dir -tails crosscheck.tcl *.txt *.log *.sp] {
    file delete -force [file join $dir $f]
}

# ---- inputs
if {[catch {::wsd::sim::load_limits} limits]} { stop $dir $corner "limits" $limits }
if {[catch {::wsd::sim::corner_info $limits $corner} c]} { stop $dir $corner "corner" $c }
if {[catch {
    set params [::wsd::cell::params $cell [expr {[dict exists $opts params] ? [dict get $opts params] : {}}]]
    set stim [::wsd::sim::stimulus $cell]
    set bias [::wsd::cell::bias $cell $params]
} msg]} { stop $dir $corner "cell" $msg }
if {![dict size [dict get $stim sensitivity]]} {
    stop $dir $corner "cell" "cells/$cell/stimulus.tcl has no sensitivity line: nothing to cross-check"
}
if {[catch {::wsd::sens::read_results $sens_path} sres]} { stop $dir $corner "read results" $sres }
if {[catch {::wsd::sim::read_results $sim_path} res]} { stop $dir $corner "read results" $res }
foreach k {ib_A load_F} {
    if {![dict exists $res $k] || ![::wsd::sim::is_number [dict get $res $k]] || [dict get $res $k] <= 0} {
        stop $dir $corner "read results" "$sim_path: bench condition $k missing or not a positive number"
    }
}
report PASS "read results" "[::wsd::sim::project_path $sens_path], [::wsd::sim::project_path $sim_path]"
foreach {what r path} [list sensitivity $sres $sens_path toggle $res $sim_path] {
    if {[dict get $r cell] ne $cell} { stop $dir $corner "same cell" "$what results are of '[dict get $r cell]', the cross-check runs $cell" }
    if {[dict get $r corner] ne $corner} { stop $dir $corner "same corner" "$what results are for corner '[dict get $r corner]', the cross-check runs $corner" }
    if {[file normalize [dict get $r netlist]] ne $netlist} {
        stop $dir $corner "same netlist" "$what results are of '[dict get $r netlist]', the cross-check runs $netlist"
    }
}
if {[dict get $sres fmax_Hz] != [dict get $res fmax_Hz]} {
    stop $dir $corner "same toggle rate" "the sensitivity results were cut at fmax [dict get $sres fmax_Hz] Hz, $sim_path states [dict get $res fmax_Hz] Hz (stale?)"
}
report PASS "same cell, corner, netlist and toggle rate" "$cell, $corner, [::wsd::sim::project_path $netlist], fmax [format %.4f [expr {[dict get $res fmax_Hz] / 1e9}]] GHz"
if {![file readable $netlist]} { stop $dir $corner "netlist" "netlist missing or unreadable: $netlist" }

set vdd [dict get $c vdd]
set cm [expr {$vdd - [dict get $limits scl_input cm_below_vdd_V]}]
set hi [dict get $limits scl_input amplitude_per_side_V]
if {[dict get $sres amplitude_max_V] != $hi} {
    stop $dir $corner "amplitude" "the results searched up to [dict get $sres amplitude_max_V] V, §4 (config/limits.tcl) gives $hi V"
}
set ohi $vdd
set olo [expr {$vdd - [dict get $limits scl_swing design_V]}]
dict set bias current_A [dict get $res ib_A]
# VBIAS: the SCL cross-check's own, from its sweep of the replica path.
set xc_path [file normalize [dict get $opts xc-results]]
if {[catch {
    set f [open $xc_path r]; set xres [read $f]; close $f
    dict size $xres
} msg]} { stop $dir $corner "read results" "$xc_path: missing, unreadable or not a Tcl dict ($msg)" }
if {![dict exists $xres status] || [dict get $xres status] ne "PASS"} {
    stop $dir $corner "bias" "$xc_path: the SCL cross-check did not pass, its VBIAS is not taken"
}
if {![dict exists $xres corner] || [dict get $xres corner] ne $corner} {
    stop $dir $corner "same corner" "$xc_path is not a cross-check of corner $corner"
}
if {![dict exists $xres measured vbias_V] || ![::wsd::sim::is_number [dict get $xres measured vbias_V]]} {
    stop $dir $corner "bias" "$xc_path states no measured vbias_V"
}
dict set bias vbias_V [dict get $xres measured vbias_V]
report PASS "bias" "VBIAS [dict get $bias vbias_V] V, the SCL cross-check's own ([::wsd::sim::project_path $xc_path])"
set load [dict get $res load_F]
set edge [dict get $res stimulus edge_s]
set fmax [dict get $res fmax_Hz]

set f [open $netlist r]; set text [read $f]; close $f
if {[catch {::wsd::xc::netlist_for_ngspice $text $cell [::wsd::cell::ports $cell]} conv]} {
    stop $dir $corner "netlist" "$netlist: $conv"
}

# ---- tools
if {[catch {::wsd::sim::ngspice_ready} msg]} { stop $dir $corner "tools" $msg }
write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/crosscheck_sensitivity.tcl]
write_file [file join $dir xc_cell.spice] \
    "* $cell for ngspice, by flow/sim/crosscheck_sensitivity.tcl from $netlist\n[dict get $conv spice]"

# ---- its own DC differential: settled levels of the two static states
if {[catch {
    lassign [::wsd::xc::levels_deck [::wsd::xc::deck_head "$cell sensitivity cross-check, static levels" $corner $c $bias {vbiasH vbiasL}] \
        $cell $stim $c [expr {$cm + $hi}] [expr {$cm - $hi}] $ohi $olo $edge $load] deck levels_cols
    write_file [file join $dir levels.sp] $deck
} msg]} { stop $dir $corner "decks" $msg }
run_ngspice $dir $corner levels
proc dc_levels {dir cell cols} {
    lassign [::wsd::sim::output_pair $cell] q qn
    set lv [::wsd::xc::read_wrdata [file join $dir levels.txt] $cols]
    lassign [dict get $::wsd::xc::levels win] a b
    set m {}
    foreach {state tag} {high h low l} {
        foreach {key col} [list q v([string tolower $q]$tag) qn v([string tolower $qn]$tag)] {
            lassign [::wsd::xc::settled_mean [dict get $lv time] [dict get $lv $col] $a $b] v drift
            if {abs($drift) > $::wsd::xc::settle_V} { ::wsd::xc::fail "$key not settled in the $state state: drifts [format %.2g $drift] V" }
            dict set m ${key}_$state $v
        }
    }
    return [::wsd::xc::dc_differential $m]
}
if {[catch {dc_levels $dir $cell $levels_cols} dc_diff]} { stop $dir $corner "measure levels" $dc_diff }
puts [format "crosscheck_sensitivity: %s %s: DC differential %.4f V (this bench), tail current %g A, load %g F" \
    $cell $corner $dc_diff [dict get $bias current_A] $load]

# ---- sensitivity: one deck per frequency
set pts [dict get $sres points]
set n [llength $pts]
set i 0
set verdicts_all {}
set checked {}
foreach p $pts {
    incr i
    set fr [dict get $p f_Hz]
    set name [format sens_%02d $i]
    if {[catch {
        set cps [::wsd::xc::sens_points $p $hi]
        set points {}
        set tags {}
        foreach {pname a want} $cps {
            set tag [string toupper [string index $pname 0]]
            lappend points $tag $a
            lappend tags $pname $tag
        }
        set biases [lmap {t a} $points {string cat vbias $t}]
        lassign [::wsd::xc::sens_deck [::wsd::xc::deck_head "$cell sensitivity cross-check at [format %.6g [expr {$fr / 1e9}]] GHz" $corner $c $bias $biases] \
            $cell $stim $c $fr $cm $ohi $olo $load $points $name.txt] deck cols
        write_file [file join $dir $name.sp] $deck
    } msg]} { stop $dir $corner "decks" $msg }
    puts "crosscheck_sensitivity: $corner point $i/$n: [format %.4g [expr {$fr / 1e9}]] GHz, [expr {[llength $points] / 2}] circuit(s) ..."
    flush stdout
    run_ngspice $dir $corner $name
    if {[catch {
        set w [::wsd::xc::read_wrdata [file join $dir $name.txt] $cols]
        set verdicts {}
        foreach {pname tag} $tags {
            set t [string tolower $tag]
            dict set verdicts $pname [::wsd::xc::toggle_measure [dict get $w time] [dict get $w v(q$t)] [dict get $w v(qn$t)] $fr $dc_diff]
        }
    } msg]} { stop $dir $corner "measure $name" $msg }
    foreach line [::wsd::xc::sens_compare $p $hi $verdicts] {
        lassign $line status what detail
        report $status "$what $corner" $detail
    }
    set vrec {}
    foreach {pname a want} $cps {
        set v [dict get $verdicts $pname]
        dict set vrec $pname [dict create amplitude_V [format %.6g $a] want $want pass [dict get $v pass] \
            periods_wrong [dict get $v periods_wrong] mismatches [dict get $v mismatches] ratio [format %.4f [dict get $v ratio]]]
    }
    lappend verdicts_all [dict create f_Hz $fr points $vrec]
    lappend checked [dict create f_Hz $fr divides [dict get $p divides] pass_V [dict get $p pass_V] fail_V [dict get $p fail_V]]
}

# ---- self-oscillation
if {[catch {
    lassign [::wsd::xc::osc_deck [::wsd::xc::deck_head "$cell self-oscillation cross-check" $corner $c $bias {vbiasO}] \
        $cell $stim $c $fmax $cm $ohi $olo $load] deck osc_cols
    write_file [file join $dir osc.sp] $deck
} msg]} { stop $dir $corner "decks" $msg }
puts "crosscheck_sensitivity: $corner self-oscillation run ..."
flush stdout
run_ngspice $dir $corner osc
if {[catch {
    set w [::wsd::xc::read_wrdata [file join $dir osc.txt] $osc_cols]
    ::wsd::xc::osc_measure [dict get $w time] [dict get $w v(qo)] [dict get $w v(qno)] $dc_diff
} om]} { stop $dir $corner "measure self-oscillation" $om }
foreach line [::wsd::xc::osc_compare [dict get $sres osc] $om] {
    lassign $line status what detail
    report $status "$what $corner" $detail
}

set orec {}
dict for {k v} $om { dict set orec $k [expr {[string is integer -strict $v] ? $v : [format %.6g $v]}] }
set ochk [dict create oscillates [dict get $sres osc oscillates]]
foreach k {f_Hz amplitude_V} {
    if {[dict exists $sres osc $k]} { dict set ochk $k [dict get $sres osc $k] }
}
finish $dir $corner [dict create cell $cell netlist $netlist results $sens_path sim_results $sim_path \
    margins $::wsd::xc::sens_check amplitude_max_V $hi dc_diff_V [format %.6g $dc_diff] \
    checked [dict create fmax_Hz [dict get $sres fmax_Hz] points $checked osc $ochk] \
    verdicts $verdicts_all osc $orec]
