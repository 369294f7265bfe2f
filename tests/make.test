# The Makefile's interface (README): make help lists the targets and the
# known cells; a step names its cell, an unknown cell lists the known ones,
# a bad parameter names the valid keys and ranges; every step of a sizing
# lands in that sizing's run folder; the steps a change touches are exactly
# those that read it (dry runs on a copy whose outputs make itself marked
# up to date with `make -t`, so no tool runs here; tests/signoff.test
# checks the same on a real build).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config limits.tcl]

namespace eval ::wsd::maketest {
    variable dir [::wsd::sandbox::copy make]
    # Every output of a cell's sign-off marked up to date, in build order.
    proc touched {cell} {
        variable dir
        # make -t touches files but makes no folders: the run folders first.
        set b [file join $dir build $cell default]
        foreach sub {layout schematic drc abut lvs_klayout lvs_netgen extract lef xor png sim} {
            file mkdir [file join $b $sub]
        }
        foreach c [dict get $::wsd::limits scl_table_corners] {
            file mkdir [file join $b sim $c] [file join $b simx $c]
        }
        lassign [::wsd::sandbox::make $dir signoff -t CELL=$cell] rc out
        if {$rc} { error "make -t signoff CELL=$cell: $out" }
    }
    # make -n of TARGET after touching FILE (relative to the copy), then the
    # outputs marked up to date again. Returns the dry run's output.
    proc after_touch {file cell target args} {
        variable dir
        after 1100 ;# a newer mtime on any file system
        exec touch [file join $dir $file]
        lassign [::wsd::sandbox::make $dir $target -n CELL=$cell {*}$args] rc out
        # A file one cell reads may be another's source too.
        foreach c [::wsd::cell::known scl] { touched $c }
        if {$rc} { error "make -n $target: $out" }
        return $out
    }
    # Which steps a dry run would run, by the script each step calls.
    proc steps {out} {
        set s {}
        foreach {step pattern} {
            draw draw_cell.tcl schematic write_cdl.tcl gds write_gds.tcl drc /drc/verdict abut /abut/verdict
            klvs klayout_lvs.sh extract extract.tcl netgen netgen_lvs.sh bench scl_bench.tcl
            check /check_scl.tcl crosscheck crosscheck_scl.tcl table write_scl_table.tcl
            lef write_lef.tcl lefcheck compare_lef.tcl xor originality.py png layout_png.py
        } {
            if {[string first $pattern $out] >= 0} { lappend s $step }
        }
        return $s
    }
    foreach c [::wsd::cell::known scl] { touched $c }
}

test make-help {make help lists the steps and every known cell with its parameters} -body {
    lassign [::wsd::sandbox::make $::wsd::maketest::dir help] rc out
    set res [list $rc [string match "*signoff*layout*schematic*drc*drc-abut*lvs-klayout*lvs-netgen*pex*sim*lef-update*xor*png*" $out]]
    foreach c [::wsd::cell::known] { lappend res [string match "*$c (*parameters: *" $out] }
    set res
} -result [list 0 1 {*}[lmap c [::wsd::cell::known] {expr 1}]]

test make-step-needs-cell {a step without CELL names the known cells} -body {
    lassign [::wsd::sandbox::make $::wsd::maketest::dir drc] rc out
    list [expr {$rc != 0}] [string match "*name the cell*known cells: [::wsd::cell::known]*" $out]
} -result {1 1}

test make-unknown-cell {an unknown CELL lists the known ones} -body {
    lassign [::wsd::sandbox::make $::wsd::maketest::dir layout CELL=nokit_cell] rc out
    list [expr {$rc != 0}] [string match "*unknown cell 'nokit_cell'*known cells: [join [::wsd::cell::known] {, }]*" $out]
} -result {1 1}

test make-bad-parameter {a bad parameter names the valid keys and ranges, and nothing is drawn} -body {
    lassign [::wsd::sandbox::make $::wsd::maketest::dir layout CELL=wsd_scl_latch {CELL_PARAMS=tail_w 130}] rc1 out1
    lassign [::wsd::sandbox::make $::wsd::maketest::dir layout CELL=wsd_scl_latch {CELL_PARAMS=pair_width 6}] rc2 out2
    list [expr {$rc1 != 0}] [string match "*tail_w 130 is out of its range 2.0 .. 120.0 um*" $out1] \
        [expr {$rc2 != 0}] [string match "*no parameter 'pair_width'; valid: pair_w 10.0 (1.0..24.0 um, step 0.01)*" $out2] \
        [file exists [file join $::wsd::maketest::dir build wsd_scl_latch tail_w-130.0]]
} -result {1 1 1 1 0}

test make-up-to-date {with every output marked up to date, a sign-off runs no step} -body {
    set res {}
    foreach c [::wsd::cell::known scl] {
        lassign [::wsd::sandbox::make $::wsd::maketest::dir signoff -n CELL=$c] rc out
        lappend res $c [::wsd::maketest::steps $out]
    }
    set res
} -result [concat {*}[lmap c [::wsd::cell::known scl] {list $c {}}]]

test make-sizing-folder {a non-default sizing builds from scratch in its own run folder} -body {
    lassign [::wsd::sandbox::make $::wsd::maketest::dir lvs -n CELL=wsd_scl_latch {CELL_PARAMS=pair_w 6.0 tail_w 20}] rc out
    list $rc [::wsd::maketest::steps $out] [string match "*build/wsd_scl_latch/pair_w-6.0_tail_w-20.0/layout*" $out] \
        [string match "*build/wsd_scl_latch/default/*" $out]
} -result {0 {draw schematic gds klvs extract netgen} 1 0}

foreach {name file cell want} {
    bench       flow/sim/scl_bench.tcl          wsd_scl_latch {bench check crosscheck table}
    limits      config/limits.tcl               wsd_scl_latch {bench check crosscheck table}
    model       cells/wsd_scl_latch/wsd_scl_latch.v     wsd_scl_latch {bench check crosscheck table}
    stimulus    cells/wsd_scl_latch/stimulus.tcl        wsd_scl_latch {bench check crosscheck table}
    crosscheck  flow/sim/crosscheck_scl_lib.tcl wsd_scl_latch {crosscheck table}
    checker     flow/sim/check_scl.tcl          wsd_scl_latch {check table}
    tablewriter flow/sim/write_scl_table.tcl    wsd_scl_latch {table}
    capsbench   flow/sim/output_caps.tcl        wsd_scl_latch {table}
    description cells/wsd_scl_latch/cell.tcl    wsd_scl_latch {draw schematic gds drc abut klvs extract netgen bench check crosscheck table lef lefcheck xor png}
    generator   cells/wsd_scl_latch/layout.tcl  wsd_scl_latch {draw gds drc abut klvs extract netgen bench check crosscheck table lef lefcheck xor png}
    lefwriter   flow/magic/write_lef.tcl        wsd_scl_latch {abut lef lefcheck}
    drcgate     flow/drc/count_drc.py           wsd_scl_latch {drc abut}
    subcell     cells/wsd_scl_latch/layout.tcl  wsd_scl_div2  {draw gds drc abut klvs extract netgen bench check crosscheck table lef lefcheck xor png}
    subdesc     cells/wsd_scl_latch/cell.tcl    wsd_scl_div2  {draw schematic gds drc abut klvs extract netgen bench check crosscheck table lef lefcheck xor png}
    othermodel  cells/wsd_scl_latch/wsd_scl_latch.v     wsd_scl_div2  {}
} {
    test make-rebuilds-$name-$cell "editing $file reruns exactly the steps of $cell that read it" -body {
        ::wsd::maketest::steps [::wsd::maketest::after_touch $file $cell signoff]
    } -result $want
}

if {![info exists ::wsd::in_runner]} {cleanupTests}
