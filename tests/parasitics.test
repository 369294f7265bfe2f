# The parasitics gate of every bench netlist (whetstone-div specification,
# §8.3: the benches simulate the extraction with parasitics; issue 31):
# flow/sim/compare_parasitics.tcl holds the pex netlist against
# flow/magic/reference_pex.tcl's independent extraction of the same
# layout, run by the Makefile's $(BUILD)/parasitics/verdict. Hand-made
# netlist pairs in tests/cases/parasitics/; the case c-row-parasitics
# (tests/fixtures/c-row-parasitics/: the row frames' bench netlist without
# any capacitor) and a finite capacitance threshold on every pex extraction
# (tests/cases/parasitics/cthresh_finite.patch) planted on sandbox copies
# of the project (build/tests/parasitics/*), with the unpatched copy
# passing on the real layouts.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]
set ::env(PDK) ihp-sg13g2

namespace eval ::wsd::parasitics_test {
    variable cases [file join $::wsd::root tests cases parasitics]
    variable fixtures [file join $::wsd::root tests fixtures c-row-parasitics]
    variable compare [file join $::wsd::root flow sim compare_parasitics.tcl]
    variable work [file join $::wsd::root build tests parasitics_work]
    variable tclsh [info nameofexecutable]
    file delete -force $work
    file mkdir $work

    # {rc output} of a command.
    proc run {args} {
        set rc [catch {exec {*}$args 2>@1} out]
        if {$rc} {
            set code [lindex $::errorCode 0]
            set rc [expr {$code eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
        }
        return [list $rc $out]
    }
    proc case {name} { variable cases; return [file join $cases $name] }
    # The gate on BENCH against the hand-made reference (or REFERENCE).
    proc compare {bench {reference reference.spice}} {
        variable tclsh
        variable compare
        return [run $tclsh $compare [case $bench] [case $reference]]
    }
    proc fail_lines {out} { return [regexp -all -line {^compare_parasitics: FAIL: } $out] }

    # The cells the flow tests run on, from the descriptions: the first row
    # cell with devices and the SCL cell with the fewest devices.
    proc devices {cell} { llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]] }
    variable row_cell ""
    foreach c [::wsd::cell::known] {
        if {[string match row_* [::wsd::cell::kind $c]] && [devices $c] > 0} { set row_cell $c; break }
    }
    variable scl_cell [lindex [lsort -command {apply {{a b} {
        expr {[::wsd::parasitics_test::devices $a] - [::wsd::parasitics_test::devices $b]}
    }}} [::wsd::cell::known scl]] 0]

    proc pex_path {box cell} { return [file join $box build $cell default extract ${cell}_pex.spice] }
    proc verdict_path {box cell} { return [file join $box build $cell default parasitics verdict] }
    # The capacitor lines of a netlist.
    proc c_lines {path} {
        set f [open $path r]; set t [read $f]; close $f
        return [regexp -all -line -nocase {^c\S*\s} $t]
    }
    # A sandbox copy, with PATCH applied when given; {box rc output} of
    # make TARGET for CELL in it.
    proc planted {name patch target cell} {
        set b [::wsd::sandbox::copy parasitics/$name]
        if {$patch ne ""} { ::wsd::sandbox::patch $b $patch }
        return [list $b {*}[::wsd::sandbox::make $b $target CELL=$cell]]
    }
}

namespace eval ::wsd::parasitics_test {

test parasitics-equal-passes {the reference's capacitors in other units (aF, pF, exponents, a unit F), order and node order, one on a continuation line, with the 0-valued one left out: PASS with the counts and totals} -body {
    lassign [compare equal.spice] rc out
    list $rc [regexp {^compare_parasitics: PASS: \S+equal.spice: 11 capacitors, 2.32500 fF on 7 nets; reference \S+reference.spice: 12 capacitors, 2.32500 fF; every net and the total within 1 % or 0.001 fF$} $out]
} -result {0 1}

test parasitics-no-capacitor-fails {a bench netlist without any capacitor fails, saying so and naming each net whose capacitance is missing} -body {
    lassign [compare no_caps.spice] rc out
    list $rc [string match "*the bench netlist holds no capacitor (the reference holds 12, 2.32500 fF)*" $out] \
        [string match "*net Y: bench absent, reference 0.41500 fF*" $out] [fail_lines $out]
} -result {1 1 1 9}

test parasitics-halved-fails {one capacitor halved fails, naming its nets with both values} -body {
    lassign [compare halved.spice] rc out
    list $rc [string match "*net a_10_20#: bench 0.60000 fF, reference 1.20000 fF*" $out] \
        [string match "*net VSS: bench 1.03000 fF, reference 1.63000 fF*" $out]
} -result {1 1 1}

test parasitics-doubled-fails {a net's capacitance doubled fails, naming it with both values} -body {
    lassign [compare doubled.spice] rc out
    list $rc [string match "*net Y: bench 0.83000 fF, reference 0.41500 fF*" $out]
} -result {1 1}

test parasitics-tolerance-edges {1 % or 0.001 fF, whichever is larger: 0.9 % on Y and 0.0009 fF on a 0.02 fF net pass; 1.1 % on Y and 0.0011 fF on that net each fail, naming only that net} -body {
    lassign [compare inside.spice] rc_in out_in
    lassign [compare past_rel.spice] rc_rel out_rel
    lassign [compare past_abs.spice] rc_abs out_abs
    list $rc_in [string match "*PASS*" $out_in] \
        $rc_rel [fail_lines $out_rel] [string match "*net Y: bench 0.41957 fF, reference 0.41500 fF (allowed 0.00415 fF)*" $out_rel] \
        $rc_abs [fail_lines $out_abs] [string match "*net a_30_40#: bench 0.02110 fF, reference 0.02000 fF (allowed 0.00100 fF)*" $out_abs]
} -result {0 1 1 1 1 1 1 1}

test parasitics-missing-net-fails {a net of the reference absent from the bench netlist fails, named} -body {
    lassign [compare missing_net.spice] rc out
    list $rc [string match "*net a_10_20#: bench absent, reference 1.20000 fF*" $out]
} -result {1 1}

test parasitics-cannot-run-fails {a garbled value, a C line without its value, a missing bench or reference file and a reference without any capacitor each fail, named} -body {
    set res {}
    foreach {bench reference text} {
        garbled.spice reference.spice "line 9: unparsable capacitor 'C3 VSS Y 0,15f': value '0,15f' is not a number"
        no_value.spice reference.spice "line 9: unparsable capacitor 'C3 VSS Y'"
        none.spice reference.spice "bench netlist missing or unreadable"
        equal.spice none.spice "reference netlist missing or unreadable"
        equal.spice ref_no_caps.spice "ref_no_caps.spice holds no capacitor: nothing to compare against"
    } {
        lassign [compare $bench $reference] rc out
        lappend res $rc [expr {[string first $text $out] >= 0}]
    }
    set res
} -result {1 1 1 1 1 1 1 1 1 1}

test parasitics-bad-arguments {no, one or three arguments: exit 2 with the usage} -body {
    variable tclsh
    variable compare
    set res {}
    foreach a [list {} [list [case equal.spice]] [list [case equal.spice] [case reference.spice] x]] {
        lassign [run $tclsh $compare {*}$a] rc out
        lappend res $rc [string match "usage:*" $out]
    }
    set res
} -result {2 1 2 1 2 1}

# The reference extraction's own refusals (flow/magic/reference_pex.tcl),
# each in a run folder of its own: Magic's gds read and load do not fail on
# a missing or garbled file, so the script asks itself.
namespace eval ::wsd::parasitics_test {
    # {exit reason} of the reference extraction in run folder NAME holding
    # FILES {name text}, with ENV; the folder's path reads WORK.
    proc reference {name envs {files {}}} {
        variable work
        set dir [file join $work ref_$name]
        file delete -force $dir
        file mkdir $dir
        foreach {f text} $files { set c [open [file join $dir $f] w]; puts -nonewline $c $text; close $c }
        set here [pwd]
        cd $dir
        lassign [run env {*}$envs magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            [file join $::wsd::root flow magic reference_pex.tcl]] rc out
        cd $here
        list $rc [string map [list $dir WORK] [lindex [regexp -inline -line {^reference_pex: .*$} $out] 0]]
    }
}
test parasitics-reference-refusals {the reference extraction fails, naming why, with no layout named, a GDS without its top, a missing GDS, a garbled GDS (no top cell in it), no .mag, a garbled .mag and a layout with no device (each extracts nothing to compare with)} -body {
    set c [open [::wsd::parasitics_test::case metal_only.mag] r]; set metal [read $c]; close $c
    set res {}
    foreach {name envs files} [list \
        none {} {} \
        no_top {WSD_GDS=x.gds} {} \
        no_gds {WSD_GDS=none.gds WSD_TOP=x} {} \
        garbled_gds {WSD_GDS=bad.gds WSD_TOP=x} {bad.gds "not a stream file\n"} \
        no_mag {WSD_CELL=none} {} \
        garbled_mag {WSD_CELL=bad} {bad.mag "garbage\n"} \
        no_device {WSD_CELL=metal_only} [list metal_only.mag $metal]] {
        lappend res $name {*}[::wsd::parasitics_test::reference $name $envs $files]
    }
    join $res \n
} -result {none
1
reference_pex: set WSD_GDS and WSD_TOP (a row cell's GDS) or WSD_CELL (a .mag in the run folder)
no_top
1
reference_pex: WSD_GDS given without WSD_TOP
no_gds
1
reference_pex: no readable GDS none.gds
garbled_gds
1
reference_pex: bad.gds holds no cell x
no_mag
1
reference_pex: no none.mag in WORK
garbled_mag
1
reference_pex: Magic wrote no reference.spice for bad
no_device
1
reference_pex: the extraction of metal_only holds no device: the layout did not read}

test parasitics-flow-passes {unpatched, make pex passes the gate on the real layouts, a row cell's frame and an SCL cell, and leaves its verdict} -body {
    variable row_cell
    variable scl_cell
    set b [::wsd::sandbox::copy parasitics/clean]
    set res {}
    foreach c [list $row_cell $scl_cell] {
        lassign [::wsd::sandbox::make $b pex CELL=$c] rc out
        if {$rc} { puts [join [lrange [split $out \n] end-10 end] \n] }
        lappend res $rc [regexp {compare_parasitics: PASS: \S+: [1-9][0-9]* capacitors} $out] [file exists [verdict_path $b $c]]
    }
    set res
} -result {0 1 1 0 1 1}

test parasitics-case-row-no-parasitics {the case c-row-parasitics (its patch on a sandbox copy: the row frames' bench netlist extracted with cthresh infinite): make pex of the first row cell with devices stops at the parasitics gate, naming the missing capacitance; no verdict, and make sim stops there: no bench runs and the committed table stays} -body {
    variable row_cell
    variable fixtures
    lassign [planted c-row-parasitics [file join $fixtures row_no_parasitics.patch] pex $row_cell] b rc out
    set res [list [expr {$rc != 0}] [file exists [pex_path $b $row_cell]] [c_lines [pex_path $b $row_cell]] \
        [string match "*compare_parasitics: FAIL: *the bench netlist holds no capacitor*" $out] \
        [regexp {compare_parasitics: FAIL: \S+: net VSS: bench absent, reference [0-9.]+ fF} $out] \
        [file exists [verdict_path $b $row_cell]]]
    # Serial, whatever make runs the tests: the gate is the table's first input.
    lassign [::wsd::sandbox::make $b sim -j1 CELL=$row_cell] rc2 out2
    lappend res [expr {$rc2 != 0}] [string match "*compare_parasitics: FAIL*" $out2] \
        [file exists [file join $b build $row_cell default sim]] \
        [expr {[exec cat [file join $b cells $row_cell table.md]] eq [exec cat [file join $::wsd::root cells $row_cell table.md]]}]
} -result {1 1 0 1 1 0 1 1 0 1}

test parasitics-finite-threshold-patch {deliberate test bug (tests/cases/parasitics/cthresh_finite.patch, on a sandbox copy): every pex extraction drops its capacitors under 0.1 fF and keeps the rest; the gate fails for a row cell and for an SCL cell, naming nets} -body {
    variable row_cell
    variable scl_cell
    set b [::wsd::sandbox::copy parasitics/cthresh_finite]
    ::wsd::sandbox::patch $b [case cthresh_finite.patch]
    set res {}
    foreach c [list $row_cell $scl_cell] {
        lassign [::wsd::sandbox::make $b pex CELL=$c] rc out
        lappend res $c [expr {$rc != 0}] [expr {[c_lines [pex_path $b $c]] > 0}] \
            [regexp {compare_parasitics: FAIL: \S+: net \S+: bench [0-9.]+ fF, reference [0-9.]+ fF} $out] \
            [file exists [verdict_path $b $c]]
    }
    set res
} -result [list $::wsd::parasitics_test::row_cell 1 1 1 0 $::wsd::parasitics_test::scl_cell 1 1 1 0]

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
