# Markdown table of wsd_scl_latch bench results, one row per corner
# (whetstone-div specification, §4: a table at typ and slow of swing,
# supply current and delay).
#
#   tclsh flow/sim/write_table.tcl RESULTS.tcl [RESULTS.tcl ...] --command "make sim"
#                                  [--crosscheck CROSSCHECK.tcl ...] > table.md
#
# States the command that produced the results, the date (UTC) and the
# netlist(s) they were run on. With --crosscheck (the crosscheck.tcl files
# written by crosscheck_latch.tcl, one per corner of the table) it adds a
# line saying each figure agreed with the independent bench, with its
# tolerances and values; each such file must say PASS, be of the same
# netlist and have checked exactly the figures of the results file of its
# corner, else nothing is written. Exit 0 on success; 1 when a results or
# cross-check file is missing, garbled, lacks a key or does not fit; 2 on
# bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here sim_lib.tcl]

# Output is UTF-8 whatever the locale (the text cites the specification with \u00a7).
fconfigure stdout -encoding utf-8

set files {}
set command ""
set xfiles {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--command"} {
        if {$i + 1 >= $argc} { puts stderr "write_table: --command needs a value"; exit 2 }
        set command [lindex $argv [incr i]]
    } elseif {$a eq "--crosscheck"} {
        if {$i + 1 >= $argc} { puts stderr "write_table: --crosscheck needs a file"; exit 2 }
        lappend xfiles [lindex $argv [incr i]]
    } elseif {[string match --* $a]} {
        puts stderr "write_table: unknown option '$a'"
        exit 2
    } else {
        lappend files $a
    }
}
if {![llength $files] || $command eq ""} {
    puts stderr "usage: tclsh flow/sim/write_table.tcl RESULTS.tcl \[RESULTS.tcl ...\] --command COMMAND \[--crosscheck CROSSCHECK.tcl ...\]"
    exit 2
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
    foreach k {swing_V swing_q_V swing_qn_V supply_A tclkq_rise_s tclkq_fall_s} {
        foreach part {checked measured} {
            if {[catch {dict get $d $part $k} v] || ![::wsd::sim::is_number $v]} {
                xc_fail "$path: $part $k missing or not a number"
            }
        }
        if {[dict get $d checked $k] != [dict get $r $k]} {
            xc_fail "$path: checked $k [dict get $d checked $k], the $corner results state [dict get $r $k] (stale cross-check?)"
        }
    }
    foreach k {swing_rel supply_rel delay_rel delay_abs_s} {
        if {[catch {dict get $d tolerances $k} v] || ![::wsd::sim::is_number $v]} {
            xc_fail "$path: tolerance $k missing or not a number"
        }
    }
    if {$xc_tol ne "" && [dict get $d tolerances] ne $xc_tol} { xc_fail "$path: tolerances differ between corners" }
    set xc_tol [dict get $d tolerances]
    dict set xc $corner $d
}
if {[llength $xfiles]} {
    foreach c [dict keys $rows] {
        if {![dict exists $xc $c]} { xc_fail "no cross-check file for corner $c" }
    }
}

# Table corners first, in limits.tcl's order, then any others.
set order {}
foreach c [dict get $limits scl_table_corners] {
    if {[dict exists $rows $c]} { lappend order $c }
}
foreach c [lsort [dict keys $rows]] {
    if {$c ni $order} { lappend order $c }
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts "## wsd_scl_latch: ngspice bench results"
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
puts [format "Bench: tail bias %s into a diode-connected replica of the tail; CML inputs (common mode VDD - %.2f V, %.2f V per side); load %s on each of Q and QN (whetstone-div specification, \u00a74)." \
    [recorded $rows ib_A 1e6 uA] \
    [dict get $limits scl_input cm_below_vdd_V] [dict get $limits scl_input amplitude_per_side_V] \
    [recorded $rows load_F 1e15 fF]]
foreach c $order {
    set r [dict get $rows $c]
    if {[dict exists $r floating_nodes] && [llength [dict get $r floating_nodes]]} {
        puts "Nodes joined only by capacitance, tied to VSS by 1 TOhm in the $c run: [join [dict get $r floating_nodes] {, }]."
    }
}
puts ""
puts "| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | clock-to-Q, Q rising (ps) | clock-to-Q, Q falling (ps) |"
puts "|---|---|---|---|---|---|"
foreach c $order {
    set r [dict get $rows $c]
    set lim [expr {[dict exists $swing_min $c] ? ">= [dict get $swing_min $c]" : "none stated"}]
    puts [format "| %s | %.3f | %s | %.1f | %.1f | %.1f |" $c [dict get $r swing_V] $lim \
        [expr {[dict get $r supply_A] * 1e6}] \
        [expr {[dict get $r tclkq_rise_s] * 1e12}] [expr {[dict get $r tclkq_fall_s] * 1e12}]]
}
if {[llength $xfiles]} {
    set vals {}
    foreach c $order {
        set m [dict get $xc $c measured]
        lappend vals [format "%s swing %.3f V, supply %.1f uA, clock-to-Q %.1f / %.1f ps" $c \
            [dict get $m swing_V] [expr {[dict get $m supply_A] * 1e6}] \
            [expr {[dict get $m tclkq_rise_s] * 1e12}] [expr {[dict get $m tclkq_fall_s] * 1e12}]]
    }
    puts ""
    puts [format "Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_latch.tcl: settled levels at the end of long static phases of a transient, mean supply current over those phases, clock-to-Q from single-event benches as the mean of the single-ended 50 %% crossings of Q and QN) and agreed within %g %% (swing), %g %% (supply current) and %g %% or %g ps, whichever is larger (clock-to-Q). Its values: %s." \
        [expr {100 * [dict get $xc_tol swing_rel]}] [expr {100 * [dict get $xc_tol supply_rel]}] \
        [expr {100 * [dict get $xc_tol delay_rel]}] [expr {[dict get $xc_tol delay_abs_s] * 1e12}] \
        [join $vals "; "]]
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
exit 0
