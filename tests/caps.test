# Tests of the output-capacitance step (issue 6: the outputs' extracted
# capacitances within scl_output_cap_mismatch_max of config/targets.tcl of
# each other): the ngspice AC bench flow/sim/output_caps.tcl, its
# independent check flow/sim/check_output_caps.tcl, the section writer
# flow/sim/write_caps_section.tcl and the Makefile's caps step.
#
# Inputs in tests/cases/caps/: known.spice, a hand-written netlist with
# wsd_scl_latch's ports and known capacitances (its header gives them),
# and planted bench bugs as patches applied to sandbox copies
# (tests/lib/sandbox.tcl). Other netlists are written here from values
# the test names. The bench runs (ngspice, two tiny AC runs each) take
# well under a second each; the Makefile tests mark a sandbox copy up to
# date with make -t (no tool runs) and then run the caps step alone.

package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
# The procs of the bench and of the check (their scripts run main only
# when run as scripts).
source [file join $::wsd::root flow sim output_caps.tcl]
source [file join $::wsd::root flow sim check_output_caps.tcl]

namespace eval ::wsd::capstest {
    variable root $::wsd::root
    variable cases [file join $root tests cases caps]
    variable work [file join $root build tests caps]
    variable tclsh [info nameofexecutable]
    variable cell wsd_scl_latch
    variable known [file join $cases known.spice]
    variable target [lindex [::wsd::caps::target] 0]
    variable header ".subckt $cell [join [::wsd::cell::ports $cell]]"
    set ::env(PDK) ihp-sg13g2
    file delete -force $work
    file mkdir $work

    proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
    proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

    # Runs a script (default: the project's flow/sim/SCRIPT); {rc output}.
    proc run {script args} {
        variable root
        variable tclsh
        if {[file pathtype $script] ne "absolute"} { set script [file join $root flow sim $script] }
        set rc [catch {exec $tclsh $script {*}$args 2>@1} out opts]
        if {!$rc} { return [list 0 $out] }
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }
    proc run_path {path script args} {
        set saved $::env(PATH)
        set ::env(PATH) $path
        set rc [catch {run $script {*}$args} r]
        set ::env(PATH) $saved
        if {$rc} { error $r }
        return $r
    }
    # The bench on NETLIST in run folder work/NAME; {rc output dir}.
    proc bench {name netlist {script output_caps.tcl}} {
        variable work
        variable cell
        set dir [file join $work $name]
        file delete -force $dir
        lassign [run $script --cell $cell --netlist $netlist --rundir $dir] rc out
        return [list $rc $out $dir]
    }
    # The check of RESULTS against NETLIST, its file in RESULTS's folder.
    proc check {netlist results} {
        variable cell
        run check_output_caps.tcl --cell $cell --netlist $netlist --results $results \
            --out [file join [file dirname $results] check.tcl]
    }
    # A netlist of the cell's ports with capacitors LINES ({n1 n2 value} each).
    proc netlist {name lines {header ""}} {
        variable work
        variable cell
        if {$header eq ""} { set header $::wsd::capstest::header }
        set t "* written by tests/caps.test\n$header\n"
        set i 0
        foreach l $lines { append t "C[incr i] [join $l]\n" }
        append t ".ends\n"
        return [spit [file join $work $name.spice] $t]
    }
    proc results {dir} { slurp [file join $dir results.tcl] }
    proc cap {dir port} { dict get [results $dir] cap_F $port }
    proc close_to {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }
    # A copy of DIR's results with KEY set to VALUE (a path in the dict).
    proc edited {dir name args} {
        variable work
        set r [results $dir]
        foreach {path v} $args { dict set r {*}$path $v }
        set out [file join $work $name]
        file delete -force $out
        file mkdir $out
        set f [open [file join $out results.tcl] w]
        dict for {k v} $r { puts $f [list $k $v] }
        close $f
        return [file join $out results.tcl]
    }
    # FAIL and INFO lines of a check's output, by what they name.
    proc lines_of {out status} {
        set s {}
        foreach line [split $out \n] {
            if {[regexp "^$status (\[^:\]+):" $line -> what]} { lappend s $what }
        }
        return $s
    }

    # The known fixture's bench run, shared by the check's tests.
    variable known_run [bench known $known]
    variable known_dir [lindex $known_run 2]
}

# ------------------------------------------------------------ definition, both measures

test caps-def-1.0 {the bench and the check give the fixture's known capacitances (coupling Q-QN in both, '+' line, 1.5f, 2e-15, 1.25fF, 250a, 0, a net in lower case)} -body {
    lassign $::wsd::capstest::known_run rc out dir
    set sums [dict get [::wsd::capcheck::sums [::wsd::capstest::slurp $::wsd::capstest::known] wsd_scl_latch {Q QN}] sum]
    list $rc [regexp {FAIL: wsd_scl_latch: output capacitance mismatch 20.00 % exceeds the target} $out] \
        [::wsd::capstest::close_to [::wsd::capstest::cap $dir Q] 3.75e-15] \
        [::wsd::capstest::close_to [::wsd::capstest::cap $dir QN] 4.5e-15] \
        [::wsd::capstest::close_to [dict get $sums Q] 3.75e-15] [::wsd::capstest::close_to [dict get $sums QN] 4.5e-15] \
        [::wsd::capstest::close_to [dict get [::wsd::capstest::results $dir] mismatch] 0.2] \
        [dict get [::wsd::capstest::results $dir] capacitors] [dict get [::wsd::capstest::results $dir] gate]
} -result {1 1 1 1 1 1 1 9 FAIL}

test caps-def-1.1 {the check passes the fixture's bench results, all 7 checks} -body {
    lassign [::wsd::capstest::check $::wsd::capstest::known [file join $::wsd::capstest::known_dir results.tcl]] rc out
    list $rc [regexp {check_output_caps: wsd_scl_latch: 7 checks, 0 failed} $out] [regexp {PASS order:} $out]
} -result {0 1 1}

test caps-def-1.2 {the bench's reader: the capacitors of the cell with their values, devices and resistors left out} -body {
    set caps [::wsd::caps::capacitors [::wsd::capstest::slurp $::wsd::capstest::known] wsd_scl_latch [::wsd::cell::ports wsd_scl_latch]]
    lmap c $caps { list [lindex $c 1] [lindex $c 2] [format %.4g [expr {[lindex $c 3] * 1e15}]] }
} -result {{q qn 1.5} {q vss 2} {qn vss 1.25} {q d 0.25} {qn dn 0.75} {qn a_1# 1} {vdd vss 3} {q_far vss 4} {q ck 0}}

test caps-def-1.3 {the results state the definition, the corner note and the netlist; no corner dependence} -body {
    set r [::wsd::capstest::results $::wsd::capstest::known_dir]
    list [string match "*terminal on that net*each counted in full*junction and gate capacitance*not included*max(C_Q, C_QN) / min(C_Q, C_QN) - 1*" [dict get $r definition]] \
        [string match "*one netlist*no corner dependence*" [dict get $r corner]] \
        [expr {[dict get $r netlist] eq [file normalize $::wsd::capstest::known]}] [dict exists $r outputs]
} -result {1 1 1 1}

test caps-def-1.4 {the bench's AC decks drive one output with 1 V AC and hold every other net at 0 V} -body {
    set d [::wsd::capstest::slurp [file join $::wsd::capstest::known_dir ac_q.sp]]
    list [llength [regexp -all -inline -line {^VOUT \S+ 0 DC 0 AC 1$} $d]] \
        [llength [regexp -all -inline -line {^Vn\d+ n\d+ 0 DC 0$} $d]] [regexp {ac lin 1} $d]
} -result {1 8 1}

# ------------------------------------------------------------ gate and pick

test caps-gate-1.0 {mismatch just past the target fails, just inside passes, with either output the larger (target from config/targets.tcl)} -body {
    set t $::wsd::capstest::target
    set res {}
    foreach {tag d} {past 1e-4 inside -1e-4} {
        set big [format %.12g [expr {10e-15 * (1.0 + $t + $d)}]]
        foreach {order q qn} [list qn 10e-15 $big q $big 10e-15] {
            set nl [::wsd::capstest::netlist gate_${tag}_$order [list [list Q VSS $q] [list QN VSS $qn]]]
            lassign [::wsd::capstest::bench gate_${tag}_$order $nl] rc out dir
            lassign [::wsd::capstest::check $nl [file join $dir results.tcl]] crc cout
            lappend res $tag $order $rc [dict get [::wsd::capstest::results $dir] gate] $crc \
                [regexp {(PASS|FAIL): wsd_scl_latch: output capacitance mismatch} $out]
        }
    }
    set res
} -result {past qn 1 FAIL 0 1 past q 1 FAIL 0 1 inside qn 0 PASS 0 1 inside q 0 PASS 0 1}

test caps-gate-1.1 {the gate's verdict: at the target passes, just above fails} -body {
    list [::wsd::caps::verdict 0.03 0.03] [::wsd::caps::verdict 0.0300001 0.03] [::wsd::caps::verdict 0.0299999 0.03]
} -result {PASS FAIL PASS}

test caps-pick-1.0 {mismatch is the greater over the lesser less one, in both orders, in the bench and in the check} -body {
    list [format %.6f [::wsd::caps::mismatch 3.75e-15 4.5e-15]] [format %.6f [::wsd::caps::mismatch 4.5e-15 3.75e-15]] \
        [format %.6f [::wsd::capcheck::mismatch 3.75e-15 4.5e-15]] [format %.6f [::wsd::capcheck::mismatch 4.5e-15 3.75e-15]]
} -result {0.200000 0.200000 0.200000 0.200000}

test caps-pick-1.1 {mismatch of a zero or negative capacitance fails} -body {
    list [catch {::wsd::caps::mismatch 0 1e-15}] [catch {::wsd::caps::mismatch 1e-15 -1e-15}] \
        [catch {::wsd::capcheck::mismatch 0 1e-15}]
} -result {1 1 1}

test caps-pick-1.2 {the fixture with Q and QN exchanged: C(Q) the larger now, the same mismatch} -body {
    set t [::wsd::capstest::slurp $::wsd::capstest::known]
    regsub -all -nocase {\mqn\M} $t QTMP t
    regsub -all {\mQ\M} $t QN t
    regsub -all {\mQTMP\M} $t Q t
    # The .subckt line keeps the description's port order.
    regsub -line {^\.subckt .*$} $t $::wsd::capstest::header t
    set nl [::wsd::capstest::spit [file join $::wsd::capstest::work swapped.spice] $t]
    lassign [::wsd::capstest::bench swapped $nl] rc out dir
    lassign [::wsd::capstest::check $nl [file join $dir results.tcl]] crc cout
    list $rc [::wsd::capstest::close_to [::wsd::capstest::cap $dir Q] 4.5e-15] [::wsd::capstest::close_to [::wsd::capstest::cap $dir QN] 3.75e-15] \
        [::wsd::capstest::close_to [dict get [::wsd::capstest::results $dir] mismatch] 0.2] $crc
} -result {1 1 1 1 0}

test caps-pick-1.3 {a bench with min and max swapped (deliberate test bug, sandbox copy) passes its own gate; the check fails it} -body {
    set sb [::wsd::sandbox::copy caps_minmax]
    ::wsd::sandbox::patch $sb [file join $::wsd::capstest::cases mismatch_min_max_swapped.patch]
    lassign [::wsd::capstest::bench minmax $::wsd::capstest::known [file join $sb flow sim output_caps.tcl]] rc out dir
    lassign [::wsd::capstest::check $::wsd::capstest::known [file join $dir results.tcl]] crc cout
    list $rc [dict get [::wsd::capstest::results $dir] gate] $crc [::wsd::capstest::lines_of $cout FAIL]
} -result {0 PASS 1 {mismatch gate}}

# ------------------------------------------------------------ the step fails, never a zero

test caps-fail-1.0 {a missing netlist fails the bench (no results) and the check} -body {
    set nl [file join $::wsd::capstest::work no_such.spice]
    lassign [::wsd::capstest::bench missing $nl] rc out dir
    lassign [::wsd::capstest::check $nl [file join $dir results.tcl]] crc cout
    list $rc [regexp {FAIL: netlist missing} $out] [file exists [file join $dir results.tcl]] $crc [regexp {FAIL check: } $cout]
} -result {1 1 0 1 1}

test caps-fail-1.1 {a netlist without a capacitor on one output (QN, then Q) fails both, naming it} -body {
    set res {}
    foreach {name lines port} {noqn {{Q VSS 1f} {Q D 1f}} QN noq {{QN VSS 1f} {QN D 1f}} Q} {
        set nl [::wsd::capstest::netlist $name $lines]
        lassign [::wsd::capstest::bench $name $nl] rc out dir
        lassign [::wsd::capstest::check $nl [file join $::wsd::capstest::known_dir results.tcl]] crc cout
        set pattern "no capacitor has a terminal on the output $port\\M"
        lappend res $rc [regexp $pattern $out] [file exists [file join $dir results.tcl]] $crc [regexp $pattern $cout]
    }
    set res
} -result {1 1 0 1 1 1 1 0 1 1}

test caps-fail-1.2 {a .subckt line without the output QN fails both} -body {
    set header [string map {" QN " " "} $::wsd::capstest::header]
    set nl [::wsd::capstest::netlist noport {{Q VSS 1f} {QN VSS 1f}} $header]
    lassign [::wsd::capstest::bench noport $nl] rc out dir
    lassign [::wsd::capstest::check $nl [file join $::wsd::capstest::known_dir results.tcl]] crc cout
    list $rc [regexp {ports are} $out] [file exists [file join $dir results.tcl]] $crc [regexp {has no port QN} $cout]
} -result {1 1 0 1 1}

test caps-fail-1.3 {a capacitor value neither reader can parse fails both, naming it (on an output or off it)} -body {
    set res {}
    foreach v {1.5q abc {{cval}} 1.5.3f 1,5f 2e-15x -1f} {
        foreach on {Q VDD} {
            set nl [::wsd::capstest::netlist badvalue [list {Q VSS 1f} {QN VSS 1f} [list $on D $v]]]
            lassign [::wsd::capstest::bench badvalue $nl] rc out dir
            lassign [::wsd::capstest::check $nl [file join $::wsd::capstest::known_dir results.tcl]] crc cout
            if {$rc != 1 || [file exists [file join $dir results.tcl]] || ![regexp {line 5: } $out] || $crc != 1
                || ![regexp {line 5: } $cout]} {
                lappend res "$v on $on: bench $rc, check $crc: $out | $cout"
            }
        }
    }
    set res
} -result {}

test caps-fail-1.4 {a capacitor line of another form, a device of no known kind or a subcircuit call fails the bench} -body {
    set res {}
    foreach extra {"C9 Q VSS 1f m=2" "C9 Q VSS cmodel 1f" "C9 Q Q 1f" "L1 Q VSS 1n" "X9 Q QN sub1"} {
        set t [string map [list ".ends" "$extra\n.ends\n.subckt sub1 a b\nC1 a b 1f\n.ends"] \
            [::wsd::capstest::slurp $::wsd::capstest::known]]
        set nl [::wsd::capstest::spit [file join $::wsd::capstest::work form.spice] $t]
        lassign [::wsd::capstest::bench form $nl] rc out dir
        lappend res $rc [file exists [file join $dir results.tcl]]
    }
    set res
} -result {1 0 1 0 1 0 1 0 1 0}

test caps-fail-1.5 {the check fails on a capacitor line of another form, both terminals on an output, or a subcircuit call} -body {
    set res {}
    foreach extra {"C9 Q VSS 1f m=2" "C9 Q Q 1f" "X9 Q QN sub1"} {
        set t [string map [list ".ends" "$extra\n.ends\n.subckt sub1 a b\nC1 a b 1f\n.ends"] \
            [::wsd::capstest::slurp $::wsd::capstest::known]]
        set nl [::wsd::capstest::spit [file join $::wsd::capstest::work form.spice] $t]
        lassign [::wsd::capstest::check $nl [file join $::wsd::capstest::known_dir results.tcl]] crc cout
        lappend res $crc
    }
    set res
} -result {1 1 1}

namespace eval ::wsd::capstest {
    # A fake ngspice: a script on a PATH of its own that writes OUTPUT (or
    # nothing) as the deck's .out file and exits 0.
    proc fake_ngspice {name output} {
        variable work
        set bin [file join $work fake_$name]
        file mkdir $bin
        set s "#!/bin/sh\n# fake ngspice of tests/caps.test\ndeck=\$2\n"
        if {$output ne ""} { append s "cat > \"\${deck%.sp}.out\" <<'EOF'\n$output\nEOF\n" }
        append s "exit 0\n"
        spit [file join $bin ngspice] $s
        file attributes [file join $bin ngspice] -permissions 0755
        return $bin:$::env(PATH)
    }
}

test caps-fail-2.0 {ngspice writing no output, or a value that is not a number, or no real part, fails the bench (no results)} -body {
    set res {}
    foreach {name output pattern} {
        none ""                            {ngspice wrote no}
        nan  "cap = nan\ncond = 0"         {cap 'nan' is not a number}
        half "cap = 1e-15"                 {'cond' missing}
        neg  "cap = -1e-15\ncond = 0"      {is not positive}
    } {
        set path [::wsd::capstest::fake_ngspice $name [string map {\\n \n} $output]]
        set dir [file join $::wsd::capstest::work fake_$name run]
        lassign [::wsd::capstest::run_path $path output_caps.tcl --cell wsd_scl_latch --netlist $::wsd::capstest::known --rundir $dir] rc out
        lappend res $name $rc [regexp -- $pattern $out] [file exists [file join $dir results.tcl]]
    }
    set res
} -result {none 1 1 0 nan 1 1 0 half 1 1 0 neg 1 1 0}

test caps-fail-2.1 {ngspice missing from PATH fails the bench, naming it (no results)} -body {
    set dir [file join $::wsd::capstest::work nongspice]
    lassign [::wsd::capstest::run_path [::wsd::sandbox::path_without ngspice] output_caps.tcl \
        --cell wsd_scl_latch --netlist $::wsd::capstest::known --rundir $dir] rc out
    list $rc [regexp {ngspice not found on PATH} $out] [file exists [file join $dir results.tcl]]
} -result {1 1 0}

test caps-fail-2.2 {a failed rerun leaves no older results in the run folder} -body {
    set dir [file join $::wsd::capstest::work rerun]
    ::wsd::capstest::run output_caps.tcl --cell wsd_scl_latch --netlist $::wsd::capstest::known --rundir $dir
    set before [file exists [file join $dir results.tcl]]
    lassign [::wsd::capstest::run output_caps.tcl --cell wsd_scl_latch --netlist [file join $dir none.spice] --rundir $dir] rc out
    list $before $rc [file exists [file join $dir results.tcl]]
} -result {1 1 0}

test caps-fail-2.3 {bad arguments exit 2: no cell, an unknown option, an option without its value} -body {
    list [lindex [::wsd::capstest::run output_caps.tcl --netlist x --rundir y] 0] \
        [lindex [::wsd::capstest::run output_caps.tcl --cell wsd_scl_latch --netlist x --rundir y --corner typ] 0] \
        [lindex [::wsd::capstest::run check_output_caps.tcl --cell wsd_scl_latch --netlist] 0] \
        [lindex [::wsd::capstest::run write_caps_section.tcl --results x] 0]
} -result {2 2 2 2}

# ------------------------------------------------------------ the independent check

test caps-check-1.0 {a factor of 2 on either output (up or down) fails the check on that output} -body {
    set res {}
    foreach p {Q QN} {
        foreach fac {2.0 0.5} {
            set v [expr {[::wsd::capstest::cap $::wsd::capstest::known_dir $p] * $fac}]
            set r [::wsd::capstest::edited $::wsd::capstest::known_dir f2_$p$fac [list cap_F $p] $v]
            lassign [::wsd::capstest::check $::wsd::capstest::known $r] rc out
            lappend res $p $fac $rc [lsearch -inline [::wsd::capstest::lines_of $out FAIL] "C($p)"]
        }
    }
    set res
} -result {Q 2.0 1 C(Q) Q 0.5 1 C(Q) QN 2.0 1 C(QN) QN 0.5 1 C(QN)}

test caps-check-1.1 {a bench whose every capacitance is doubled (deliberate test bug, sandbox copy) keeps its mismatch; the check fails both outputs} -body {
    set sb [::wsd::sandbox::copy caps_factor2]
    ::wsd::sandbox::patch $sb [file join $::wsd::capstest::cases bench_factor_2.patch]
    lassign [::wsd::capstest::bench factor2 $::wsd::capstest::known [file join $sb flow sim output_caps.tcl]] rc out dir
    lassign [::wsd::capstest::check $::wsd::capstest::known [file join $dir results.tcl]] crc cout
    list [::wsd::capstest::close_to [::wsd::capstest::cap $dir Q] 7.5e-15] $crc [::wsd::capstest::lines_of $cout FAIL]
} -result {1 1 {C(Q) C(QN)}}

test caps-check-1.2 {Q and QN swapped in the results fail the check, naming the order} -body {
    set d $::wsd::capstest::known_dir
    set r [::wsd::capstest::edited $d swap {cap_F Q} [::wsd::capstest::cap $d QN] {cap_F QN} [::wsd::capstest::cap $d Q]]
    lassign [::wsd::capstest::check $::wsd::capstest::known $r] rc out
    list $rc [::wsd::capstest::lines_of $out FAIL] [regexp {match the sums swapped} $out]
} -result {1 {C(Q) C(QN) order} 1}

test caps-check-1.3 {where Q and QN are within the tolerance of each other a swap does not show: an INFO line says so, and the check passes} -body {
    set nl [::wsd::capstest::netlist near {{Q VSS 10f} {QN VSS 10.04f}}]
    lassign [::wsd::capstest::bench near $nl] rc out dir
    set r [::wsd::capstest::edited $dir near_swap {cap_F Q} [::wsd::capstest::cap $dir QN] {cap_F QN} [::wsd::capstest::cap $dir Q]]
    lassign [::wsd::capstest::check $nl $r] crc cout
    list $rc $crc [::wsd::capstest::lines_of $cout INFO] [regexp {a swap of the two would not show} $cout] \
        [dict get [::wsd::capstest::slurp [file join [file dirname $r] check.tcl]] order]
} -result {0 0 order 1 unresolvable}

test caps-check-1.4 {a bench value just inside 0.5 % of the sum passes, just past fails, each output either way} -body {
    set res {}
    foreach p {Q QN} {
        foreach fac {1.0049 0.9951 1.0051 0.9949} {
            set v [expr {[::wsd::capstest::cap $::wsd::capstest::known_dir $p] * $fac}]
            set r [::wsd::capstest::edited $::wsd::capstest::known_dir tol_$p$fac [list cap_F $p] $v]
            lappend res [lindex [::wsd::capstest::check $::wsd::capstest::known $r] 0]
        }
    }
    set res
} -result {0 0 1 1 0 0 1 1}

test caps-check-1.5 {a mismatch of min over max, a gate verdict flipped, another target, another count of capacitors each fail, alone} -body {
    set d $::wsd::capstest::known_dir
    set res {}
    foreach {name path v} [list minmax mismatch [expr {3.75 / 4.5 - 1}] gate gate PASS \
            max mismatch_max 0.3 count capacitors 8] {
        lassign [::wsd::capstest::check $::wsd::capstest::known [::wsd::capstest::edited $d e_$name $path $v]] rc out
        lappend res $name $rc [::wsd::capstest::lines_of $out FAIL]
    }
    set res
} -result {minmax 1 mismatch gate 1 gate max 1 gate count 1 capacitors}

test caps-check-1.6 {results of another cell, other outputs or another netlist fail the subject} -body {
    set d $::wsd::capstest::known_dir
    set res {}
    foreach {name path v} {cell cell wsd_scl_div2 outputs outputs {QN Q} netlist netlist /nokit/other.spice} {
        lassign [::wsd::capstest::check $::wsd::capstest::known [::wsd::capstest::edited $d s_$name $path $v]] rc out
        lappend res $rc [::wsd::capstest::lines_of $out FAIL]
    }
    set res
} -result {1 subject 1 subject 1 subject}

test caps-check-1.7 {missing, garbled or incomplete results fail the check; so does a results value that is not a number} -body {
    set d $::wsd::capstest::known_dir
    set res {}
    set bad [file join $::wsd::capstest::work bad]
    file mkdir $bad
    ::wsd::capstest::spit [file join $bad garbled.tcl] "cell \{wsd_scl_latch\n"
    set r [::wsd::capstest::results $d]
    ::wsd::capstest::spit [file join $bad nokey.tcl] [dict remove $r cap_F]
    set nan [::wsd::capstest::edited $d nan {cap_F QN} nan]
    foreach rf [list [file join $bad none.tcl] [file join $bad garbled.tcl] [file join $bad nokey.tcl] $nan] {
        lassign [::wsd::capstest::check $::wsd::capstest::known $rf] rc out
        lappend res $rc [regexp {check_output_caps: wsd_scl_latch: \d+ checks, [1-9]\d* failed} $out]
    }
    set res
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------ the section writer

test caps-section-1.0 {the section: C(Q), C(QN) in fF, mismatch %, the target, the verdict, the check's values and the definition} -body {
    set d $::wsd::capstest::known_dir
    # The check's file of the fixture's own results (tests above checked
    # other netlists against them).
    lassign [::wsd::capstest::check $::wsd::capstest::known [file join $d results.tcl]] crc cout
    lassign [::wsd::capstest::run write_caps_section.tcl --results [file join $d results.tcl] --check [file join $d check.tcl] \
        --command "make caps CELL=wsd_scl_latch"] rc out
    list $crc $rc [regexp {^## wsd_scl_latch: extracted capacitance of the output pair\n} $out] \
        [regexp {\| C\(Q\) \(fF\) \| C\(QN\) \(fF\) \| mismatch \(%\) \| target \(%\) \| target \|} $out] \
        [regexp {\| 3.750 \| 4.500 \| 20.00 \| <= 3 \| missed \|} $out] \
        [regexp {own reader \(no ngspice\): C\(Q\) 3.750 fF, C\(QN\) 4.500 fF, mismatch 20.00 %; the bench agreed within 0.5 %} $out] \
        [regexp {Definition: the extracted capacitance of an output net is the total} $out] \
        [regexp {no corner dependence} $out] [regexp {Command: `make caps CELL=wsd_scl_latch`} $out]
} -result {0 0 1 1 1 1 1 1 1}

test caps-section-1.1 {the section says so where a swap would not show} -body {
    set d [file join $::wsd::capstest::work near]
    lassign [::wsd::capstest::check [file join $::wsd::capstest::work near.spice] [file join $d results.tcl]] crc cout
    lassign [::wsd::capstest::run write_caps_section.tcl --results [file join $d results.tcl] --check [file join $d check.tcl]] rc out
    list $crc $rc [regexp {\| 10.000 \| 10.040 \| 0.40 \| <= 3 \| met \|} $out] [regexp {cannot tell them apart if they were swapped} $out]
} -result {0 0 1 1}

test caps-section-1.2 {a failed, missing, mismatched or stale check, or missing results, prints nothing and exits 1} -body {
    set d $::wsd::capstest::known_dir
    set res {}
    # A failed check (the factor-2 copy's).
    set f2 [file join $::wsd::capstest::work f2_Q2.0]
    foreach {r c} [list [file join $f2 results.tcl] [file join $f2 check.tcl] \
            [file join $d results.tcl] [file join $d none.tcl] \
            [file join $d none.tcl] [file join $d check.tcl] \
            [file join $f2 results.tcl] [file join $d check.tcl]] {
        lassign [::wsd::capstest::run write_caps_section.tcl --results $r --check $c] rc out
        # exec adds its own line on a non-zero exit.
        lappend res $rc [regexp {^write_caps_section: FAIL: [^\n]*(\nchild process exited abnormally)?$} $out]
    }
    # A stale check: the results in its folder changed since it ran.
    set st [file join $::wsd::capstest::work stale]
    file delete -force $st
    file copy $d $st
    lassign [::wsd::capstest::check $::wsd::capstest::known [file join $st results.tcl]] crc cout
    set r [::wsd::capstest::results $st]
    dict set r cap_F Q 3.7e-15
    ::wsd::capstest::spit [file join $st results.tcl] [join [lmap {k v} $r {list $k $v}] \n]\n
    lassign [::wsd::capstest::run write_caps_section.tcl --results [file join $st results.tcl] --check [file join $st check.tcl]] rc out
    lappend res $crc $rc [regexp {\(stale\)} $out]
} -result {1 1 1 1 1 1 1 1 0 1 1}

# ------------------------------------------------------------ the Makefile's caps step

namespace eval ::wsd::capstest {
    variable mk [::wsd::sandbox::copy caps_make]
    variable pex [file join $mk build $cell default extract ${cell}_pex.spice]
    # Every output of the cell's sign-off marked up to date (make -t makes no
    # folders: those of the other steps first; caps makes its own).
    proc touched {} {
        variable mk
        variable cell
        set b [file join $mk build $cell default]
        foreach sub {layout schematic drc abut lvs_klayout lvs_netgen extract lef xor png sim} { file mkdir [file join $b $sub] }
        foreach c [dict get [::wsd::sim::load_limits] scl_table_corners] {
            file mkdir [file join $b sim $c] [file join $b simx $c]
        }
        lassign [::wsd::sandbox::make $mk signoff -t CELL=$cell] rc out
        if {$rc} { error "make -t signoff CELL=$cell: $out" }
    }
    # make -n TARGET after touching FILE of the copy; whether the caps
    # step's bench and check would run.
    proc after_touch {file target} {
        variable mk
        variable cell
        after 1100 ;# a newer mtime on any file system
        exec touch [file join $mk $file]
        lassign [::wsd::sandbox::make $mk $target -n CELL=$cell] rc out
        touched
        if {$rc} { error "make -n $target: $out" }
        return [list [string match *output_caps.tcl* $out] [string match *check_output_caps.tcl* $out]]
    }
}

test caps-make-1.0 {make -t marks the caps step up to date (its folder made under -t); then make -n caps runs nothing} -body {
    ::wsd::capstest::touched
    lassign [::wsd::sandbox::make $::wsd::capstest::mk caps -n CELL=wsd_scl_latch] rc out
    list $rc [file exists [file join $::wsd::capstest::mk build wsd_scl_latch default caps verdict]] [string match *output_caps* $out]
} -result {0 1 0}

foreach {name file target want} {
    pex        build/wsd_scl_latch/default/extract/wsd_scl_latch_pex.spice caps    {1 1}
    signoff    build/wsd_scl_latch/default/extract/wsd_scl_latch_pex.spice signoff {1 1}
    bench      flow/sim/output_caps.tcl                                     caps    {1 1}
    check      flow/sim/check_output_caps.tcl                               caps    {1 1}
    target     config/targets.tcl                                           caps    {1 1}
    description cells/wsd_scl_latch/cell.tcl                                caps    {1 1}
    stimulus   cells/wsd_scl_latch/stimulus.tcl                             caps    {0 0}
    writer     flow/sim/write_caps_section.tcl                              caps    {0 0}
    model      cells/wsd_scl_latch/wsd_scl_latch.v                          caps    {0 0}
} {
    test caps-make-1.1-$name "make -n $target after touching $file: the caps step reruns ($want)" -body {
        ::wsd::capstest::after_touch $file $target
    } -result $want
}

test caps-make-1.2 {make caps without CELL names the known cells} -body {
    lassign [::wsd::sandbox::make $::wsd::capstest::mk caps] rc out
    list [expr {$rc != 0}] [string match "*name the cell*known cells:*" $out]
} -result {1 1}

test caps-make-2.0 {the step on the sandbox: a netlist past the target fails make with the gate's FAIL line after the check ran; one within it passes} -body {
    set mk $::wsd::capstest::mk
    set res {}
    foreach {name lines} {past {{Q VSS 10f} {QN VSS 11f}} within {{Q VSS 10f} {QN VSS 10.2f}}} {
        after 1100
        ::wsd::capstest::spit $::wsd::capstest::pex [::wsd::capstest::slurp [::wsd::capstest::netlist mk_$name $lines]]
        lassign [::wsd::sandbox::make $mk caps CELL=wsd_scl_latch] rc out
        lappend res $name [expr {$rc != 0}] [regexp {output_caps: FAIL: wsd_scl_latch: output capacitance mismatch 10.00 %} $out] \
            [regexp {check_output_caps: wsd_scl_latch: 7 checks, 0 failed} $out] \
            [file exists [file join $mk build wsd_scl_latch default caps verdict]]
    }
    set res
} -result {past 1 1 1 0 within 0 0 1 1}

test caps-make-2.1 {the step with a bench that doubles every capacitance (deliberate test bug) fails make on the check, though the bench's gate passes} -body {
    set mk $::wsd::capstest::mk
    ::wsd::sandbox::patch $mk [file join $::wsd::capstest::cases bench_factor_2.patch]
    lassign [::wsd::sandbox::make $mk caps CELL=wsd_scl_latch] rc out
    list [expr {$rc != 0}] [regexp {output_caps: PASS: wsd_scl_latch} $out] [regexp {FAIL C\(Q\): } $out] \
        [file exists [file join $mk build wsd_scl_latch default caps verdict]]
} -result {1 1 1 0}

if {![info exists ::wsd::in_runner]} {cleanupTests}
