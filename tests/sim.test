# Tests of the wsd_scl_latch simulation flow: flow/sim/latch_sim.tcl,
# check_latch.tcl, crosscheck_latch.tcl and write_table.tcl (whetstone-div
# specification, §4 and §8.3). Most tests use synthetic results files in
# tests/cases/sim/ or call the flow's procs directly and need no ngspice;
# the tests marked "ngspice" run the real benches (a few seconds each).

package require tcltest
namespace import ::tcltest::*

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file dirname [info script]]/..]
}

namespace eval ::wsd::simtest {
    variable root $::wsd::root
    variable cases [file join $root tests cases sim]
    variable work [file join $root build sim tests]
    variable tclsh [info nameofexecutable]
    variable cdl [file join $root cells wsd_scl_latch wsd_scl_latch.cdl]
    variable model [file join $root cells wsd_scl_latch wsd_scl_latch.v]
    file delete -force $work
    file mkdir $work

    namespace eval ::wsd::simtest::lim {}
    namespace eval ::wsd::simtest::lim [list source [file join $root config limits.tcl]]
    variable limits $::wsd::limits
    # The flow's procs (selections, measures, comparison) for unit tests.
    source [file join $root flow sim crosscheck_lib.tcl]
    variable typ typ_1p20V_25C
    variable slow slow_1p08V_125C
    variable typ_min [dict get $limits scl_swing min_V $typ]
    variable slow_min [dict get $limits scl_swing min_V $slow]

    # Runs a flow script; returns {exit-code output}.
    proc run {script args} {
        variable root
        variable tclsh
        set rc [catch {exec $tclsh [file join $root flow sim $script] {*}$args 2>@1} out opts]
        if {!$rc} { return [list 0 $out] }
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }

    # Same, with PATH pointing at an empty folder (tools missing).
    proc run_without_path {script args} {
        variable work
        set empty [file join $work empty_path]
        file mkdir $empty
        set saved $::env(PATH)
        set ::env(PATH) $empty
        try {
            return [run $script {*}$args]
        } finally {
            set ::env(PATH) $saved
        }
    }

    proc read_dict {path} {
        set f [open $path r]; set d [read $f]; close $f
        return $d
    }

    proc write_text {path text} {
        set f [open $path w]; puts -nonewline $f $text; close $f
        return $path
    }

    # A variant of a synthetic results file: NAME is the new file in the
    # work folder, EDITS a list of {set KEY VALUE} / {unset KEY} / {flip INDEX}.
    proc variant {base name edits} {
        variable cases
        variable work
        set d [read_dict [file join $cases $base]]
        foreach e $edits {
            switch -- [lindex $e 0] {
                set   { dict set d [lindex $e 1] [lindex $e 2] }
                unset { dict unset d [lindex $e 1] }
                flip  {
                    set s [dict get $d samples]
                    set i [lindex $e 1]
                    lset s $i [expr {![lindex $s $i]}]
                    dict set d samples $s
                }
            }
        }
        set path [file join $work $name]
        set f [open $path w]
        dict for {k v} $d { puts $f [list $k $v] }
        close $f
        return $path
    }

    proc typ_ok {} { variable cases; return [file join $cases typ_pass.tcl] }
    proc slow_ok {} { variable cases; return [file join $cases slow_pass.tcl] }

    # Applies a patch from tests/cases/sim to a copy of FILE in a fresh folder.
    proc patched_copy {file patch tag} {
        variable work
        variable cases
        set dir [file join $work $tag]
        file delete -force $dir
        file mkdir $dir
        set copy [file join $dir [file tail $file]]
        file copy $file $copy
        exec patch --quiet --no-backup-if-mismatch -d $dir -p0 -i [file join $cases $patch]
        return $copy
    }

    # Lines starting with PASS/FAIL whose text contains PATTERN.
    proc lines {out kind pattern} {
        set hits {}
        foreach l [split $out \n] {
            if {[string match "$kind *" $l] && [string match *$pattern* $l]} { lappend hits $l }
        }
        return $hits
    }

    # ------------------------------------------------------------ check_latch

    test sim-check-1.0 {synthetic typ and slow results that meet every limit pass} -body {
        lassign [run check_latch.tcl [typ_ok] [slow_ok]] rc out
        list $rc [llength [lines $out FAIL ""]] [regexp {14 checks, 0 failed} $out]
    } -result {0 0 1}

    test sim-check-1.1 {slow swing just below its limit fails} -body {
        set s [variant slow_pass.tcl slow_below.tcl [list [list set swing_V [expr {$slow_min - 1e-4}]]]]
        lassign [run check_latch.tcl [typ_ok] $s] rc out
        list $rc [llength [lines $out FAIL "swing $slow"]] [llength [lines $out FAIL ""]]
    } -result {1 1 1}

    test sim-check-1.2 {slow swing just above its limit passes} -body {
        set s [variant slow_pass.tcl slow_above.tcl [list \
            [list set swing_V [expr {$slow_min + 1e-4}]] [list set swing_q_V [expr {$slow_min + 1e-4}]] \
            [list set swing_qn_V [expr {$slow_min + 1e-4}]]]]
        lassign [run check_latch.tcl [typ_ok] $s] rc out
        list $rc [llength [lines $out PASS "swing $slow"]]
    } -result {0 1}

    test sim-check-1.3 {typ swing just below its limit fails} -body {
        set t [variant typ_pass.tcl typ_below.tcl [list [list set swing_V [expr {$typ_min - 1e-4}]]]]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "swing $typ"]] [llength [lines $out FAIL ""]]
    } -result {1 1 1}

    test sim-check-1.4 {typ swing just above its limit passes} -body {
        set t [variant typ_pass.tcl typ_above.tcl [list \
            [list set swing_V [expr {$typ_min + 1e-4}]] [list set swing_q_V [expr {$typ_min + 1e-4}]]]]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out PASS "swing $typ"]]
    } -result {0 1}

    test sim-check-1.5 {a single-ended swing (QN) below the limit fails though swing_V passes} -body {
        set s [variant slow_pass.tcl slow_qn_below.tcl [list [list set swing_qn_V [expr {$slow_min - 1e-4}]]]]
        lassign [run check_latch.tcl [typ_ok] $s] rc out
        list $rc [llength [lines $out FAIL "swing $slow"]]
    } -result {1 1}

    test sim-check-2.0 {typ failing while slow passes fails} -body {
        set t [variant typ_pass.tcl typ_bad.tcl [list [list set swing_V [expr {$typ_min - 0.05}]]]]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "swing $typ"]] [llength [lines $out PASS "swing $slow"]]
    } -result {1 1 1}

    test sim-check-2.1 {typ passing while slow fails fails} -body {
        set s [variant slow_pass.tcl slow_bad.tcl [list [list set swing_V [expr {$slow_min - 0.05}]]]]
        lassign [run check_latch.tcl [typ_ok] $s] rc out
        list $rc [llength [lines $out PASS "swing $typ"]] [llength [lines $out FAIL "swing $slow"]]
    } -result {1 1 1}

    test sim-check-3.0 {each required key removed in turn fails} -body {
        set bad {}
        foreach k [list corner netlist swing_V swing_q_V swing_qn_V supply_A \
                tclkq_rise_s tclkq_fall_s samples sample_times stimulus] {
            set t [variant typ_pass.tcl no_$k.tcl [list [list unset $k]]]
            lassign [run check_latch.tcl $t [slow_ok]] rc out
            if {$rc != 1 || ![llength [lines $out FAIL "missing key(s): $k"]]} { lappend bad $k }
        }
        set bad
    } -result {}

    test sim-check-3.1 {a garbled results file fails} -body {
        lassign [run check_latch.tcl [file join $cases garbled.tcl] [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "garbled"]]
    } -result {1 1}

    test sim-check-3.2 {a results file that does not exist fails} -body {
        lassign [run check_latch.tcl [file join $work no_such_results.tcl] [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "missing or unreadable"]]
    } -result {1 1}

    test sim-check-3.3 {values that are not finite numbers fail} -body {
        set res {}
        foreach {k v} {swing_V abc supply_A NaN tclkq_rise_s Inf swing_q_V {}} {
            set t [variant typ_pass.tcl nan_$k.tcl [list [list set $k $v]]]
            lassign [run check_latch.tcl $t [slow_ok]] rc out
            lappend res $rc [llength [lines $out FAIL "$k"]]
        }
        set res
    } -result {1 1 1 1 1 1 1 1}

    test sim-check-3.4 {a negative clock-to-Q (wrong crossing measured) fails} -body {
        set t [variant typ_pass.tcl typ_neg_clkq.tcl [list [list set tclkq_rise_s -1.2e-10]]]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "clock-to-Q rise $typ"]]
    } -result {1 1}

    test sim-check-4.0 {a missing corner fails (typ only)} -body {
        lassign [run check_latch.tcl [typ_ok]] rc out
        list $rc [llength [lines $out FAIL "corner $slow present"]] [llength [lines $out FAIL ""]]
    } -result {1 1 1}

    test sim-check-4.1 {a missing corner fails (slow only)} -body {
        lassign [run check_latch.tcl [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "corner $typ present"]]
    } -result {1 1}

    test sim-check-4.2 {the same corner twice fails} -body {
        lassign [run check_latch.tcl [typ_ok] [slow_ok] [typ_ok]] rc out
        list $rc [llength [lines $out FAIL "corner $typ present"]]
    } -result {1 1}

    test sim-check-4.3 {a corner that limits.tcl does not know fails} -body {
        set t [variant typ_pass.tcl typ_unknown_corner.tcl {{set corner typ_1p20V_27C}}]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "not a corner"]]
    } -result {1 1}

    test sim-check-5.0 {one sample different from the model fails} -body {
        set t [variant typ_pass.tcl typ_flip.tcl {{flip 21}}]
        lassign [run check_latch.tcl $t [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "samples $typ: 1 of 64 differ"]] [llength [lines $out FAIL ""]]
    } -result {1 1 1}

    test sim-check-5.1 {an unpatched copy of the model passes (control for 5.2)} -body {
        set dir [file join $work model_copy]
        file mkdir $dir
        file copy -force $model $dir
        lassign [run check_latch.tcl [typ_ok] [slow_ok] --model [file join $dir wsd_scl_latch.v]] rc out
        set rc
    } -result 0

    test sim-check-5.2 {a model transparent on the wrong clock phase fails the comparison} -body {
        set bad [patched_copy $model model_wrong_clock_phase.patch model_wrong_phase]
        lassign [run check_latch.tcl [typ_ok] [slow_ok] --model $bad] rc out
        list $rc [llength [lines $out FAIL "samples $typ"]] [llength [lines $out FAIL "samples $slow"]]
    } -result {1 1 1}

    test sim-check-5.3 {a model file that does not exist fails} -body {
        lassign [run check_latch.tcl [typ_ok] [slow_ok] --model [file join $work none.v]] rc out
        list $rc [llength [lines $out FAIL "model file missing"]]
    } -result {1 2}

    test sim-check-6.0 {iverilog missing from PATH fails} -body {
        lassign [run_without_path check_latch.tcl [typ_ok] [slow_ok]] rc out
        list $rc [llength [lines $out FAIL "iverilog not found on PATH"]]
    } -result {1 2}

    test sim-check-6.1 {no results files is an error} -body {
        lindex [run check_latch.tcl] 0
    } -result 2

    # ------------------------------------------------------------ write_table

    test sim-table-1.0 {the table has a row per corner, the command, the date and the netlist} -body {
        lassign [run write_table.tcl [slow_ok] [typ_ok] --command "make sim"] rc out
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
        list $rc [regexp "Command: `make sim`; table written $date" $out] \
            [regexp {Netlist: `tests/cases/sim/synthetic`} $out] \
            [regexp "\n\\| $typ \\| 0.362 \\| >= $typ_min \\| 280.7 \\| 34.2 \\| 34.2 \\|\n\\| $slow \\| 0.347 " $out]
    } -result {0 1 1 1}

    test sim-table-1.1 {a garbled results file stops the table} -body {
        lindex [run write_table.tcl [typ_ok] [file join $cases garbled.tcl] --command "make sim"] 0
    } -result 1

    test sim-table-1.2 {a results file missing a key stops the table} -body {
        set t [variant typ_pass.tcl table_no_supply.tcl {{unset supply_A}}]
        lindex [run write_table.tcl $t [slow_ok] --command "make sim"] 0
    } -result 1

    # ------------------------------------------------------------ latch_sim, no ngspice needed

    # Reads the corner values a deck states.
    proc deck_corner {deck} {
        set text [read_dict $deck]
        set r {}
        foreach line [split $text \n] {
            regexp {^\.lib\s+cornerMOSlv\.lib\s+(\S+)} $line -> mos
            regexp {^\.lib\s+cornerRES\.lib\s+(\S+)} $line -> res
            regexp {^\.temp\s+(\S+)} $line -> temp
            regexp {^\.param\s+vdd_V=(\S+)} $line -> vdd
        }
        foreach k {mos res temp vdd} {
            if {[info exists $k]} { dict set r $k [set $k] }
        }
        return $r
    }

    test sim-deck-1.0 {the corner values in every deck equal config/limits.tcl (all corners)} -body {
        set bad {}
        dict for {corner c} [dict get $limits corners] {
            set dir [file join $work deck_$corner]
            lassign [run latch_sim.tcl --netlist $cdl --corner $corner --rundir $dir --deck-only] rc out
            if {$rc} { lappend bad "$corner: exit $rc: $out"; continue }
            foreach deck {dc.sp tran.sp} {
                set d [deck_corner [file join $dir $deck]]
                foreach k {mos res temp vdd} {
                    if {![dict exists $d $k]} { lappend bad "$corner $deck: no $k"; continue }
                    set want [dict get $c $k]
                    set got [dict get $d $k]
                    if {$k in {temp vdd} ? $got != $want : $got ne $want} {
                        lappend bad "$corner $deck: $k $got, limits $want"
                    }
                }
            }
        }
        set bad
    } -result {}

    test sim-deck-1.1 {the DC deck drives CML levels of limits.tcl (VDD, VDD - 2 x amplitude)} -body {
        set c [dict get $limits corners $slow]
        set in [dict get $limits scl_input]
        set hi [expr {[dict get $c vdd] - [dict get $in cm_below_vdd_V] + [dict get $in amplitude_per_side_V]}]
        set lo [expr {[dict get $c vdd] - [dict get $in cm_below_vdd_V] - [dict get $in amplitude_per_side_V]}]
        set dir [file join $work deck_cml_$slow]
        run latch_sim.tcl --netlist $cdl --corner $slow --rundir $dir --deck-only
        set text [read_dict [file join $dir dc.sp]]
        regexp -line {^VD d 0 (\S+)$} $text -> vd
        regexp -line {^VDN dn 0 (\S+)$} $text -> vdn
        regexp -line {^VCK ck 0 (\S+)$} $text -> vck
        list [expr {abs($vd - $hi) < 1e-9}] [expr {abs($vdn - $lo) < 1e-9}] [expr {abs($vck - $hi) < 1e-9}]
    } -result {1 1 1}

    test sim-deck-1.2 {the hand CDL becomes X calls and the replica copies its tail} -body {
        set dir [file join $work deck_cdl_$typ]
        run latch_sim.tcl --netlist $cdl --corner $typ --rundir $dir --deck-only
        set cell [read_dict [file join $dir cell.spice]]
        set dc [read_dict [file join $dir dc.sp]]
        list [regexp -line {^XMMD1 QN D NTRK VSS sg13_lv_nmos w=4u l=0.13u ng=2$} $cell] \
            [regexp -line {^XRRL1 VDD QN VSS rppd w=0.5u l=2.3u b=0$} $cell] \
            [regexp -line {^[MR]} $cell] \
            [regexp -line {^XMBIAS vbias vbias 0 0 sg13_lv_nmos w=16u l=0.5u ng=2$} $dc] \
            [regexp -line {^CLQ q 0 } $dc] [regexp -line {^CLQN qn 0 } $dc]
    } -result {1 1 0 1 1 1}

    test sim-deck-1.3 {a Magic-form netlist (X devices per finger, C lines, lower-case .subckt) converts} -body {
        set dir [file join $work deck_magic]
        lassign [run latch_sim.tcl --netlist [file join $cases latch_magic_form.spice] \
            --corner $typ --rundir $dir --deck-only] rc out
        set cell [read_dict [file join $dir cell.spice]]
        set dc [read_dict [file join $dir dc.sp]]
        list $rc [regexp -all -line {^X\d+ .* sg13_lv_nmos } $cell] [regexp -all -line {^X\d+ .* rppd } $cell] \
            [regexp -all -line {^C\d+ } $cell] [regexp {FLOATING} $cell] \
            [regexp -line {^XMBIAS vbias vbias 0 0 sg13_lv_nmos w=16u l=0.5u ng=2$} $dc] \
            [regexp -all -line {^RFLOAT\d+ } $cell] [regexp -line {^RFLOAT0 a_931_2076# VSS 1e12$} $cell]
    } -result {0 12 2 14 0 1 1 1}

    test sim-deck-1.4 {the M-prefixed form of the Magic netlist converts the same} -body {
        set text [read_dict [file join $cases latch_magic_form.spice]]
        regsub -all -line {^X(\d+ )} $text {M\1} text
        set text [string map {".subckt" ".SUBCKT" ".ends" ".ENDS"} $text]
        # rppd as an M device is not a thing: keep the resistors R-prefixed.
        regsub -all -line {^M(\d+ (\S+ ){3}rppd)} $text {R\1} text
        set src [write_text [file join $work latch_magic_m_form.spice] $text]
        set dir [file join $work deck_magic_m]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir $dir --deck-only] rc out
        set cell [read_dict [file join $dir cell.spice]]
        list $rc [regexp -all -line {^XM\d+ .* sg13_lv_nmos } $cell] [regexp -all -line {^XR\d+ .* rppd } $cell]
    } -result {0 12 2}

    test sim-deck-2.0 {a netlist with an unrecognised line fails} -body {
        set text [read_dict $cdl]
        regsub {(\.ENDS)} $text "L1 Q QN 1n\n\\1" text
        set src [write_text [file join $work latch_inductor.cdl] $text]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir [file join $work bad1] --deck-only] rc out
        list $rc [regexp {unrecognised element: L1 Q QN 1n} $out]
    } -result {1 1}

    test sim-deck-2.1 {a netlist with an unknown control line fails} -body {
        set text [read_dict $cdl]
        set src [write_text [file join $work latch_include.cdl] ".include other.spice\n$text"]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir [file join $work bad2] --deck-only] rc out
        list $rc [regexp {unrecognised control line} $out]
    } -result {1 1}

    test sim-deck-2.2 {two ports swapped on the .subckt line fail} -body {
        set text [read_dict $cdl]
        regsub {wsd_scl_latch D DN CK CKN} $text {wsd_scl_latch D DN CKN CK} text
        set src [write_text [file join $work latch_ports_swapped.cdl] $text]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir [file join $work bad3] --deck-only] rc out
        list $rc [regexp {ports are} $out]
    } -result {1 1}

    test sim-deck-2.3 {a netlist without the cell's .subckt fails} -body {
        set text [read_dict $cdl]
        regsub -all {wsd_scl_latch} $text {other_cell} text
        set src [write_text [file join $work latch_renamed.cdl] $text]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir [file join $work bad4] --deck-only] rc out
        list $rc [regexp {no .subckt wsd_scl_latch} $out]
    } -result {1 1}

    test sim-deck-2.4 {a missing netlist fails} -body {
        lassign [run latch_sim.tcl --netlist [file join $work none.cdl] --corner $typ \
            --rundir [file join $work bad5] --deck-only] rc out
        list $rc [regexp {netlist missing} $out]
    } -result {1 1}

    test sim-deck-2.5 {an unknown corner fails} -body {
        lassign [run latch_sim.tcl --netlist $cdl --corner typ_1p20V_27C \
            --rundir [file join $work bad6] --deck-only] rc out
        list $rc [regexp {not in config/limits.tcl} $out]
    } -result {1 1}

    test sim-deck-2.6 {a device of an unknown model fails} -body {
        set text [read_dict $cdl]
        regsub {MMT NTAIL VBIAS VSS VSS sg13_lv_nmos} $text {MMT NTAIL VBIAS VSS VSS sg13_hv_nmos} text
        set src [write_text [file join $work latch_hv.cdl] $text]
        lassign [run latch_sim.tcl --netlist $src --corner $typ --rundir [file join $work bad7] --deck-only] rc out
        list $rc [regexp {unknown MOS model 'sg13_hv_nmos'} $out]
    } -result {1 1}

    test sim-run-1.0 {ngspice missing from PATH makes latch_sim fail} -body {
        lassign [run_without_path latch_sim.tcl --netlist $cdl --corner $typ --rundir [file join $work nospice]] rc out
        list $rc [regexp {ngspice not found on PATH} $out] [file exists [file join $work nospice results.tcl]]
    } -result {1 1 0}

    # ------------------------------------------------------------ latch_sim with ngspice

    test sim-run-2.0 {ngspice: the schematic CDL at typ and slow passes check_latch} -body {
        set res {}
        foreach corner [list $typ $slow] {
            lassign [run latch_sim.tcl --netlist $cdl --corner $corner --rundir [file join $work cdl_$corner]] rc out
            if {$rc} { return "latch_sim $corner exit $rc: $out" }
        }
        lassign [run check_latch.tcl [file join $work cdl_$typ results.tcl] [file join $work cdl_$slow results.tcl]] rc out
        if {$rc} { return "check_latch exit $rc:\n$out" }
        set rc
    } -result 0

    test sim-run-2.1 {ngspice: D and DN swapped at the tracking pair fails nearly every sample} -body {
        set bad [patched_copy $cdl cdl_swap_d_dn.patch cdl_swap]
        lassign [run latch_sim.tcl --netlist $bad --corner $typ --rundir [file join $work swap_$typ]] rc out
        if {$rc} { return "latch_sim exit $rc: $out" }
        lassign [run check_latch.tcl [file join $work swap_$typ results.tcl] [slow_ok]] rc out
        set hit [lines $out FAIL "samples $typ"]
        list $rc [llength $hit] [expr {[regexp {: (\d+) of 64 differ} [lindex $hit 0] -> n] && $n >= 48}]
    } -result {1 1 1}

    test sim-run-2.2 {ngspice: outputs that never switch fail on a missing measure} -body {
        lassign [run latch_sim.tcl --netlist [file join $cases latch_outputs_stuck.cdl] --corner $typ \
            --rundir [file join $work stuck]] rc out
        list $rc [regexp {tclkq_(rise|fall)} $out] [file exists [file join $work stuck results.tcl]]
    } -result {1 1 0}

    # ------------------------------------------------------------ least/greatest picks
    # Each pick gets unequal inputs in both orders: exchanging min and max
    # (or taking the first value) fails one of each pair.

    # DC values as latch_sim reads them: swings of Q and QN, currents into VDD's + node.
    proc dcv {swing_q swing_qn i_d1 i_d0} {
        return [dict create q_d1 1.2 q_d0 [expr {1.2 - $swing_q}] \
            qn_d0 1.19 qn_d1 [expr {1.19 - $swing_qn}] i_d1 $i_d1 i_d0 $i_d0]
    }

    test sim-pick-1.0 {latch_sim swing: the least of Q and QN, in both orders} -body {
        set a [::wsd::sim::dc_figures [dcv 0.36 0.39 -2.8e-4 -2.8e-4]]
        set b [::wsd::sim::dc_figures [dcv 0.39 0.36 -2.8e-4 -2.8e-4]]
        list [format %.3f [dict get $a swing]] [format %.3f [dict get $b swing]] \
            [format %.3f [dict get $a swing_q]] [format %.3f [dict get $b swing_qn]]
    } -result {0.360 0.360 0.360 0.360}

    test sim-pick-1.1 {latch_sim supply: the greater current drawn (-I(VDD)), in both orders} -body {
        set a [::wsd::sim::dc_figures [dcv 0.36 0.36 -2.9e-4 -2.7e-4]]
        set b [::wsd::sim::dc_figures [dcv 0.36 0.36 -2.7e-4 -2.9e-4]]
        list [format %.2e [dict get $a supply]] [format %.2e [dict get $b supply]]
    } -result {2.90e-04 2.90e-04}

    test sim-pick-1.2 {latch_sim: DC values lacking a key fail} -body {
        set d [dcv 0.36 0.36 -2.9e-4 -2.7e-4]
        dict unset d i_d0
        list [catch {::wsd::sim::dc_figures $d} msg] $msg
    } -result {1 {DC values lack 'i_d0'}}

    test sim-pick-2.0 {check_latch swing: the least of swing_V, swing_q_V, swing_qn_V, each position} -body {
        set res {}
        foreach {v q qn} {0.30 0.36 0.38  0.38 0.30 0.36  0.36 0.38 0.30  0.38 0.36 0.30} {
            lappend res [::wsd::sim::gated_swing [dict create swing_V $v swing_q_V $q swing_qn_V $qn]]
        }
        set res
    } -result {0.3 0.3 0.3 0.3}

    test sim-pick-2.1 {check_latch end to end: Q's own swing below the limit fails though the others pass} -body {
        set s [variant slow_pass.tcl slow_q_below.tcl [list [list set swing_q_V [expr {$slow_min - 1e-4}]]]]
        lassign [run check_latch.tcl [typ_ok] $s] rc out
        list $rc [llength [lines $out FAIL "swing $slow"]]
    } -result {1 1}

    test sim-pick-3.0 {cross-check swing: the least of Q and QN, in both orders} -body {
        set a [::wsd::xc::swing_figures 1.20 0.80 0.84 1.19]
        set b [::wsd::xc::swing_figures 1.20 0.83 0.81 1.19]
        list [format %.3f [dict get $a swing_V]] [format %.3f [dict get $a swing_q_V]] [format %.3f [dict get $a swing_qn_V]] \
            [format %.3f [dict get $b swing_V]] [format %.3f [dict get $b swing_q_V]] [format %.3f [dict get $b swing_qn_V]]
    } -result {0.360 0.360 0.390 0.360 0.390 0.360}

    test sim-pick-3.1 {cross-check supply: the greater of the two static states, in both orders} -body {
        list [format %.2e [::wsd::xc::supply_figure 2.9e-4 2.7e-4]] [format %.2e [::wsd::xc::supply_figure 2.7e-4 2.9e-4]]
    } -result {2.90e-04 2.90e-04}

    test sim-pick-3.2 {delay tolerance: the larger of 15 % and 3 ps, either one larger} -body {
        list [format %.2f [expr {[::wsd::xc::delay_tolerance 100e-12] * 1e12}]] \
            [format %.2f [expr {[::wsd::xc::delay_tolerance 10e-12] * 1e12}]]
    } -result {15.00 3.00}

    test sim-pick-3.3 {compare_figure: the tolerance is the larger of relative and floor, either one larger} -body {
        # 100 ps: 15 ps relative beats the 3 ps floor; 10 ps: the floor beats 1.5 ps.
        list [lindex [::wsd::xc::compare_figure 100e-12 114e-12 0.15 3e-12] 0] \
            [lindex [::wsd::xc::compare_figure 100e-12 116e-12 0.15 3e-12] 0] \
            [lindex [::wsd::xc::compare_figure 10e-12 12.9e-12 0.15 3e-12] 0] \
            [lindex [::wsd::xc::compare_figure 10e-12 13.1e-12 0.15 3e-12] 0]
    } -result {1 0 1 0}

    test sim-pick-3.4 {swap_resolvable: beyond the larger of the two tolerances, in both orders} -body {
        # 100 ps (tolerance 15 ps) and 86 ps (12.9 ps) differ by 14 ps: past the
        # smaller tolerance, not the larger one; 100 and 80 ps: past both.
        list [::wsd::xc::swap_resolvable 100e-12 86e-12] [::wsd::xc::swap_resolvable 86e-12 100e-12] \
            [::wsd::xc::swap_resolvable 100e-12 80e-12] [::wsd::xc::swap_resolvable 80e-12 100e-12]
    } -result {0 0 1 1}

    # ------------------------------------------------------------ cross-check comparison

    variable xc_meas [dict create swing_V 0.36 swing_q_V 0.36 swing_qn_V 0.365 supply_A 2.8e-4 \
        tclkq_rise_s 46e-12 tclkq_fall_s 46.3e-12]

    # {STATUS label} of each compare_all line whose status is not PASS.
    proc xc_misses {measured results} {
        set out {}
        foreach l [::wsd::xc::compare_all $measured $results] {
            if {[lindex $l 0] ne "PASS"} { lappend out [lrange $l 0 1] }
        }
        return $out
    }

    test sim-xc-1.0 {comparison: equal values pass (symmetric delays: order INFO, not PASS)} -body {
        xc_misses $xc_meas $xc_meas
    } -result {{INFO {clock-to-Q order}}}

    test sim-xc-1.1 {comparison: swing doubled or halved fails} -body {
        set res {}
        foreach k {swing_V swing_q_V swing_qn_V} {
            foreach f {2.0 0.5} {
                set r $xc_meas
                dict set r $k [expr {[dict get $xc_meas $k] * $f}]
                lappend res [xc_misses $xc_meas $r]
            }
        }
        set res
    } -result {{{FAIL swing} {INFO {clock-to-Q order}}} {{FAIL swing} {INFO {clock-to-Q order}}} {{FAIL {swing Q}} {INFO {clock-to-Q order}}} {{FAIL {swing Q}} {INFO {clock-to-Q order}}} {{FAIL {swing QN}} {INFO {clock-to-Q order}}} {{FAIL {swing QN}} {INFO {clock-to-Q order}}}}

    test sim-xc-1.2 {comparison: supply current doubled or halved fails} -body {
        set res {}
        foreach f {2.0 0.5} {
            set r $xc_meas
            dict set r supply_A [expr {[dict get $xc_meas supply_A] * $f}]
            lappend res [lindex [xc_misses $xc_meas $r] 0]
        }
        set res
    } -result {{FAIL supply} {FAIL supply}}

    test sim-xc-1.3 {comparison: a delay doubled or halved fails} -body {
        set res {}
        foreach kind {rise fall} {
            foreach f {2.0 0.5} {
                set r $xc_meas
                dict set r tclkq_${kind}_s [expr {[dict get $xc_meas tclkq_${kind}_s] * $f}]
                lappend res [lindex [xc_misses $xc_meas $r] 0]
            }
        }
        set res
    } -result {{FAIL {clock-to-Q rise}} {FAIL {clock-to-Q rise}} {FAIL {clock-to-Q fall}} {FAIL {clock-to-Q fall}}}

    test sim-xc-1.4 {comparison: just inside each tolerance passes, just outside fails} -body {
        set res {}
        foreach {k inside outside} {swing_V 1.049 1.051 supply_A 0.951 0.949 tclkq_rise_s 1.149 1.151} {
            foreach f [list $inside $outside] {
                set r $xc_meas
                dict set r $k [expr {[dict get $xc_meas $k] * $f}]
                lappend res [llength [lsearch -all -index 0 [xc_misses $xc_meas $r] FAIL]]
            }
        }
        # A 10 ps delay: the 3 ps floor applies.
        set m [dict replace $xc_meas tclkq_rise_s 10e-12 tclkq_fall_s 10e-12]
        foreach d {2.9e-12 3.1e-12} {
            lappend res [llength [lsearch -all -index 0 [xc_misses $m [dict replace $m tclkq_rise_s [expr {10e-12 + $d}]]] FAIL]]
        }
        set res
    } -result {0 1 0 1 0 1 0 1}

    test sim-xc-1.5 {comparison: rise and fall swapped fails when they differ by more than the tolerance} -body {
        set m [dict replace $xc_meas tclkq_rise_s 40e-12 tclkq_fall_s 60e-12]
        set straight [xc_misses $m $m]
        set swapped [xc_misses $m [dict replace $m tclkq_rise_s 60e-12 tclkq_fall_s 40e-12]]
        # and the other way round
        set m2 [dict replace $xc_meas tclkq_rise_s 60e-12 tclkq_fall_s 40e-12]
        set swapped2 [xc_misses $m2 [dict replace $m2 tclkq_rise_s 40e-12 tclkq_fall_s 60e-12]]
        list $straight $swapped $swapped2
    } -result {{} {{FAIL {clock-to-Q rise}} {FAIL {clock-to-Q fall}} {FAIL {clock-to-Q order}}} {{FAIL {clock-to-Q rise}} {FAIL {clock-to-Q fall}} {FAIL {clock-to-Q order}}}}

    test sim-xc-1.6 {comparison: a swap of nearly equal delays passes and says so, printing both} -body {
        set r [dict replace $xc_meas tclkq_rise_s 46.3e-12 tclkq_fall_s 46e-12]
        set lines [::wsd::xc::compare_all $xc_meas $r]
        set o [lsearch -inline -index 1 $lines "clock-to-Q order"]
        list [xc_misses $xc_meas $r] [regexp {rise 46.00 ps, fall 46.30 ps; results rise 46.30 ps, fall 46.00 ps} [lindex $o 2]] \
            [regexp {cannot tell a swap} [lindex $o 2]]
    } -result {{{INFO {clock-to-Q order}}} 1 1}

    test sim-xc-1.7 {comparison: a results value that is missing or not a number fails} -body {
        set res {}
        foreach {k v} {swing_V abc supply_A NaN tclkq_fall_s {}} {
            lappend res [lindex [xc_misses $xc_meas [dict replace $xc_meas $k $v]] 0]
        }
        lappend res [lindex [xc_misses $xc_meas [dict remove $xc_meas tclkq_rise_s]] 0]
        set res
    } -result {{FAIL swing} {FAIL supply} {FAIL {clock-to-Q fall}} {FAIL {clock-to-Q rise}}}

    # ------------------------------------------------------------ cross-check waveform measures

    proc wrdata {name header rows} {
        variable work
        set text " [join $header {  }]\n"
        foreach r $rows { append text " [join $r {  }]\n" }
        return [write_text [file join $work $name] $text]
    }

    test sim-xc-2.0 {read_wrdata reads columns by name} -body {
        set p [wrdata wr_ok.txt {time v(q) v(qn)} {{0 1.0 0.8} {1e-12 1.1 0.7} {2e-12 1.2 0.6}}]
        set d [::wsd::xc::read_wrdata $p {v(q) v(qn)}]
        list [dict get $d time] [dict get $d v(qn)]
    } -result {{0 1e-12 2e-12} {0.8 0.7 0.6}}

    test sim-xc-2.1 {read_wrdata: garbled, short, misnamed, backwards or missing files fail} -body {
        set res {}
        foreach {name header rows} {
            wr_nan.txt   {time v(q)} {{0 1.0} {1e-12 nan}}
            wr_short.txt {time v(q)} {{0 1.0} {1e-12}}
            wr_name.txt  {time v(qn)} {{0 1.0} {1e-12 1.1}}
            wr_back.txt  {time v(q)} {{0 1.0} {2e-12 1.1} {1e-12 1.2}}
            wr_empty.txt {time v(q)} {}
        } {
            lappend res [catch {::wsd::xc::read_wrdata [wrdata $name $header $rows] {v(q)}}]
        }
        lappend res [catch {::wsd::xc::read_wrdata [file join $work no_such_wr.txt] {v(q)}} msg] \
            [regexp {ngspice wrote no} $msg]
    } -result {1 1 1 1 1 1 1}

    test sim-xc-2.2 {window_mean: mean of a ramp and of a step, window outside fails} -body {
        set t {0 1 2 3 4}
        list [::wsd::xc::window_mean $t {0 1 2 3 4} 1 3] [::wsd::xc::window_mean $t {0 0 1 1 1} 0.5 3.5] \
            [catch {::wsd::xc::window_mean $t {0 1 2 3 4} 3 5}]
    } -result {2.0 0.6666666666666666 1}

    test sim-xc-2.3 {crossing: direction, first crossing after the start, none} -body {
        set t {0 1 2 3 4 5 6}
        set y {0 2 0 2 0 2 0}
        list [::wsd::xc::crossing $t $y 1 rise 0] [::wsd::xc::crossing $t $y 1 fall 0] \
            [::wsd::xc::crossing $t $y 1 rise 1] [::wsd::xc::crossing $t $y 3 rise 0]
    } -result {0.5 1.5 2.5 {}}

    test sim-xc-2.4 {settled_mean: drift is the later half minus the earlier half} -body {
        lassign [::wsd::xc::settled_mean {0 1 2 3 4} {1.0 1.0 1.0 1.1 1.2} 0 4] m d
        list [format %.4f $m] [format %.4f $d]
    } -result {1.0500 0.1000}

    # ------------------------------------------------------------ crosscheck_latch, no ngspice

    # A synthetic results file claiming to be of the hand CDL at typ.
    proc typ_of_cdl {name} {
        variable cdl
        return [variant typ_pass.tcl $name [list [list set netlist [file normalize $cdl]]]]
    }

    test sim-xc-3.0 {crosscheck: a garbled results file fails before any simulation} -body {
        set dir [file join $work xc_garbled]
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir $dir \
            --results [file join $cases garbled.tcl]] rc out
        list $rc [llength [lines $out FAIL "read results"]] [regexp {garbled} $out] \
            [dict get [read_dict [file join $dir crosscheck.tcl]] status] [file exists [file join $dir levels.sp]]
    } -result {1 1 1 FAIL 0}

    test sim-xc-3.1 {crosscheck: a missing results file fails} -body {
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir [file join $work xc_nores] \
            --results [file join $work no_such_results.tcl]] rc out
        list $rc [llength [lines $out FAIL "missing or unreadable"]]
    } -result {1 1}

    test sim-xc-3.2 {crosscheck: results lacking the bench conditions fail} -body {
        set r [variant typ_pass.tcl xc_no_load.tcl [list [list set netlist [file normalize $cdl]] {unset load_F}]]
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir [file join $work xc_noload] --results $r] rc out
        list $rc [regexp {load_F missing} $out]
    } -result {1 1}

    test sim-xc-3.3 {crosscheck: results of another corner or another netlist fail} -body {
        set r [typ_of_cdl xc_typ_cdl.tcl]
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $slow --rundir [file join $work xc_corner] --results $r] rc1 out1
        lassign [run crosscheck_latch.tcl --netlist [file join $cases latch_magic_form.spice] --corner $typ \
            --rundir [file join $work xc_netlist] --results $r] rc2 out2
        list $rc1 [llength [lines $out1 FAIL "same corner"]] $rc2 [llength [lines $out2 FAIL "same netlist"]]
    } -result {1 1 1 1}

    test sim-xc-3.4 {crosscheck: a netlist with no device gated by VBIAS fails} -body {
        set text [read_dict $cdl]
        regsub {MMT NTAIL VBIAS VSS VSS} $text {MMT NTAIL VDD VSS VSS} text
        set src [write_text [file join $work latch_no_tail.cdl] $text]
        set r [variant typ_pass.tcl xc_no_tail.tcl [list [list set netlist [file normalize $src]]]]
        lassign [run crosscheck_latch.tcl --netlist $src --corner $typ --rundir [file join $work xc_notail] --results $r] rc out
        list $rc [regexp {gate on VBIAS} $out]
    } -result {1 1}

    test sim-xc-3.5 {crosscheck: ngspice missing from PATH fails} -body {
        set dir [file join $work xc_nospice]
        lassign [run_without_path crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir $dir \
            --results [typ_of_cdl xc_typ_cdl.tcl]] rc out
        list $rc [llength [lines $out FAIL "ngspice not found on PATH"]] [dict get [read_dict [file join $dir crosscheck.tcl]] status]
    } -result {1 1 FAIL}

    test sim-xc-3.6 {crosscheck: missing or unknown arguments are errors} -body {
        list [lindex [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir [file join $work xc_args]] 0] \
            [lindex [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir [file join $work xc_args] \
                --results [typ_ok] --extra 1] 0]
    } -result {2 2}

    test sim-xc-3.7 {crosscheck netlist conversion: CDL M/R become X calls, Magic form kept, replica copies the tail} -body {
        set a [::wsd::xc::netlist_for_ngspice [read_dict $cdl] wsd_scl_latch $::wsd::sim::ports]
        set b [::wsd::xc::netlist_for_ngspice [read_dict [file join $cases latch_magic_form.spice]] wsd_scl_latch $::wsd::sim::ports]
        list [regexp -line {^XMMT NTAIL VBIAS VSS VSS sg13_lv_nmos W=16u L=0.5u ng=2$} [dict get $a spice]] \
            [regexp -line {^XRRL1 VDD QN VSS rppd w=0.5u l=2.3u b=0$} [dict get $a spice]] \
            [dict get $a tail_devices] [llength [dict get $b tail_devices]] \
            [regexp {FLOATING} [dict get $b spice]] [regexp -all -line {^C\d+ } [dict get $b spice]]
    } -result {1 1 {{MMT sg13_lv_nmos {W=16u L=0.5u ng=2}}} 2 0 14}

    # ------------------------------------------------------------ crosscheck_latch with ngspice

    # latch_sim results of the hand CDL at typ (sim-run-2.0 writes them).
    proc cdl_typ_results {} {
        variable work
        variable cdl
        variable typ
        set r [file join $work cdl_$typ results.tcl]
        if {![file exists $r]} {
            lassign [run latch_sim.tcl --netlist $cdl --corner $typ --rundir [file join $work cdl_$typ]] rc out
            if {$rc} { error "latch_sim exit $rc: $out" }
        }
        return $r
    }

    test sim-xc-4.0 {ngspice: the cross-check of the schematic CDL at typ agrees with latch_sim} -body {
        set dir [file join $work xc_cdl_$typ]
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir $dir --results [cdl_typ_results]] rc out
        if {$rc} { return "exit $rc:\n$out" }
        set sum [read_dict [file join $dir crosscheck.tcl]]
        list $rc [llength [lines $out FAIL ""]] [llength [lines $out PASS $typ:]] \
            [dict get $sum status] [lindex [dict get $sum order] 0]
    } -result {0 0 6 PASS INFO}

    test sim-xc-4.1 {ngspice: the cross-check fails a results file whose Q-rising delay is doubled, and only on it} -body {
        set d [read_dict [cdl_typ_results]]
        dict set d tclkq_rise_s [expr {2 * [dict get $d tclkq_rise_s]}]
        set r [file join $work xc_cdl_rise_doubled.tcl]
        ::wsd::sim::write_results $r $d
        set dir [file join $work xc_cdl_doubled]
        lassign [run crosscheck_latch.tcl --netlist $cdl --corner $typ --rundir $dir --results $r] rc out
        list $rc [llength [lines $out FAIL ""]] [llength [lines $out FAIL "clock-to-Q rise $typ"]] \
            [dict get [read_dict [file join $dir crosscheck.tcl]] status]
    } -result {1 1 1 FAIL}

    # ------------------------------------------------------------ write_table with cross-check

    test sim-table-2.0 {with passing cross-checks the table states the comparison and its tolerances} -body {
        lassign [run write_table.tcl [typ_ok] [slow_ok] --command "make sim" \
            --crosscheck [file join $cases xc_typ_pass.tcl] --crosscheck [file join $cases xc_slow_pass.tcl]] rc out
        list $rc [regexp {Cross-check: each figure in the table was compared with an independent ngspice bench} $out] \
            [regexp {within 5 % \(swing\), 5 % \(supply current\) and 15 % or 3 ps, whichever is larger} $out] \
            [regexp "$typ swing 0.362 V, supply 280.6 uA, clock-to-Q 33.8 / 34.0 ps" $out] \
            [regexp {cannot tell the two columns apart} $out]
    } -result {0 1 1 1 1}

    test sim-table-2.1 {a cross-check that failed, is stale, garbled, missing or lacks a corner stops the table} -body {
        set res {}
        set xt [file join $cases xc_typ_pass.tcl]
        set xs [file join $cases xc_slow_pass.tcl]
        set failed [write_text [file join $work xc_failed.tcl] [string map {"status PASS" "status FAIL"} [read_dict $xt]]]
        set stale [write_text [file join $work xc_stale.tcl] [string map {"tclkq_rise_s 3.42e-11" "tclkq_rise_s 3.52e-11"} [read_dict $xt]]]
        foreach xcs [list [list $failed $xs] [list $stale $xs] [list [file join $cases garbled.tcl] $xs] \
                [list [file join $work no_such_xc.tcl] $xs] [list $xs]] {
            set args {}
            foreach x $xcs { lappend args --crosscheck $x }
            lassign [run write_table.tcl [typ_ok] [slow_ok] --command "make sim" {*}$args] rc out
            lappend res $rc
        }
        set res
    } -result {1 1 1 1 1}

    test sim-table-2.2 {without --crosscheck the table makes no cross-check claim} -body {
        lassign [run write_table.tcl [typ_ok] [slow_ok] --command "make sim"] rc out
        list $rc [regexp {Cross-check} $out]
    } -result {0 0}

    # ------------------------------------------------------------ Makefile

    test sim-make-1.0 {make sim runs a cross-check per table corner and passes its files to write_table} -body {
        set rc [catch {exec make -n -C $root --no-print-directory sim 2>@1} out]
        set res [list $rc [regexp {for c in ([^;]*);} $out -> cs] $cs \
            [regexp {crosscheck_latch.tcl --netlist \S+_pex.spice --corner \$c --rundir \S+/build/wsd_scl_latch/simx/\$c --results \S+/sim/\$c/results.tcl} $out]]
        foreach c [dict get $limits scl_table_corners] {
            lappend res [regexp "write_table.tcl .*--crosscheck \\S+/simx/$c/crosscheck.tcl" $out]
        }
        set res
    } -result {0 1 {typ_1p20V_25C slow_1p08V_125C} 1 1 1}
}

if {![info exists ::wsd::in_runner]} { tcltest::cleanupTests }
