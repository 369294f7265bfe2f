# The README's main job, `make`, on a clean copy of the project (the run's
# shared build, tests/lib/sandbox.tcl): every gate of every cell passes,
# SCL and row cells, and the row library's checks (whetstone-div
# specification, §3, §8), the abutment array holding every ordered pair of
# the descriptions' row cells; the tables, LEFs and the area table it
# writes equal the committed ones byte for byte (so a fresh clone stays
# clean); a second `make` runs no step; editing a bench reruns that cell's
# simulation and nothing else, and a rerun row bench writes the same
# table; the case c-abut-coverage (a Makefile that leaves a row cell out of
# the array) fails make.
# Reads the run's shared build (tests/lib/sandbox.tcl).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config limits.tcl]
source [file join $::wsd::root config row_template.tcl]

namespace eval ::wsd::signoff {
    variable cells [::wsd::cell::known scl]
    variable row_cells [lsort [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]]]
    # The run's one full build (tests/lib/sandbox.tcl: made by the runner,
    # or here when this file runs alone): make -j<cores> on a clean copy.
    puts "signoff: the shared build, make all on a clean copy ([llength $cells] SCL and [llength $row_cells] row cells)"
    lassign [::wsd::sandbox::built] dir rc out
    variable dir
    variable result [list $rc $out]
    # A second make on a copy of it (times kept): the build itself stays
    # as it was for the tests that copy it.
    variable again [::wsd::sandbox::copy_built signoff_again]
    variable second [::wsd::sandbox::make $again all -j[::wsd::sandbox::cores]]
    # Scripts whose names in make's output show that a step ran.
    variable tool_steps {draw_cell.tcl write_gds.tcl write_cdl.tcl drc.sh klayout_lvs.sh netgen_lvs.sh extract.tcl
        scl_bench.tcl crosscheck_scl.tcl check_scl.tcl write_scl_table.tcl write_lef.tcl originality.py layout_png.py
        sensitivity_bench.tcl crosscheck_sensitivity.tcl sensitivity_plot.tcl
        row_frame.py frame_cdl.tcl extract_gds.tcl check_physical.py row_bench.tcl crosscheck_row.tcl write_row_table.tcl
        write_site_lef.tcl row_abut_array.py check_row_abut.py area_table.tcl reference_pex.tcl compare_parasitics.tcl}
    # A divider with a sensitivity step (flow/sim/sensitivity_info.tcl).
    proc sensitivity_cell {cell} {
        expr {[exec [info nameofexecutable] [file join $::wsd::root flow sim sensitivity_info.tcl] $cell] eq "yes"}
    }
    proc ran {out} {
        variable tool_steps
        lmap s $tool_steps { if {[string first $s $out] < 0} continue; set s }
    }
    # The committed REL and its copy in the build (or in the copy IN).
    proc same_file {rel {in ""}} {
        if {$in eq ""} { set in [set [namespace current]::dir] }
        set a [file join $::wsd::root $rel]
        set b [file join $in $rel]
        expr {[file exists $b] && [exec cat $a] eq [exec cat $b]}
    }
}

test signoff-make-all {make on a clean copy signs every cell off and checks the row library} -body {
    lassign $::wsd::signoff::result rc out
    if {$rc != 0} { puts [join [lrange [split $out \n] end-30 end] \n] }
    set rc
} -result 0

foreach cell $::wsd::signoff::cells {
    foreach {name pattern} [list \
        drc          "*DRC gate PASS: $cell,*" \
        drc-abut     "*DRC gate PASS: ${cell}_abut,*" \
        lvs-klayout  "*KLayout LVS gate PASS: $cell*" \
        lvs-netgen   "*netgen LVS gate PASS: $cell*" \
        sim          "*check_scl: $cell: * checks, 0 failed*" \
        parasitics   "*compare_parasitics: PASS: */${cell}_pex.spice: *" \
        crosscheck   "*crosscheck_scl: * 0 failed*" \
        lef          "*LEF compare PASS: */cells/$cell/$cell.lef equals*" \
        lef-layout   "*LEF-on-layout PASS: $cell*" \
        xor          "*originality gate PASS: $cell*" \
        png          "*layout_png: wrote */$cell.png*" \
        signed-off   "*make: $cell (default) signed off*"] {
        test signoff-gate-$name-$cell "make's output shows the $name gate's own pass line for $cell" -body {
            string match $pattern [lindex $::wsd::signoff::result 1]
        } -result 1
    }
    foreach f [list cells/$cell/table.md cells/$cell/$cell.lef] {
        test signoff-unchanged-[file tail $f]-$cell "make leaves the committed $f as it is (figures and date equal)" -body {
            ::wsd::signoff::same_file $f
        } -result 1
    }
}

# Every row cell (§3, §8): DRC in its frame between two taps (the tap
# alone), both LVS decks on the frame or, for a cell without a device, the
# stated physical check; the bench at each corner of row_sim_corners for a
# cell with devices; LEF, originality, picture.
foreach cell $::wsd::signoff::row_cells {
    set devices [llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]]]
    set top [expr {$cell eq $::wsd::row::tap_cell ? $cell : "${cell}_frame"}]
    set checks [list drc "*DRC gate PASS: $top,*"]
    if {$devices} {
        lappend checks lvs-klayout "*KLayout LVS gate PASS: $top:*" lvs-netgen "*netgen LVS gate PASS: $top *" \
            parasitics "*compare_parasitics: PASS: */${cell}_pex.spice: *"
        foreach c [dict get $::wsd::limits row_sim_corners] { lappend checks sim-$c "*row_bench: PASS: $cell at $c*" }
    } else {
        lappend checks physical "*physical: $cell: PASS: all * items*"
    }
    lappend checks lef "*LEF compare PASS: */cells/$cell/$cell.lef equals*" lef-layout "*LEF-on-layout PASS: $cell:*" \
        xor "*originality gate PASS: $cell *" png "*layout_png: wrote */$cell.png*" signed-off "*make: $cell (default) signed off*"
    foreach {name pattern} $checks {
        test signoff-gate-$name-$cell "make's output shows the $name gate's own pass line for $cell" -body {
            string match $pattern [lindex $::wsd::signoff::result 1]
        } -result 1
    }
    foreach f [list cells/$cell/table.md cells/$cell/$cell.lef] {
        test signoff-unchanged-[file tail $f]-$cell "make leaves the committed $f as it is (figures and date equal)" -body {
            ::wsd::signoff::same_file $f
        } -result 1
    }
}
foreach {name pattern} {
    site "*row-site: PASS: lib/wsd_site.lef equals*"
    abut "*DRC gate PASS: wsd_rows_abut,*"
} {
    test signoff-row-library-$name "make's output shows the row library's $name pass line" -body {
        string match $pattern [lindex $::wsd::signoff::result 1]
    } -result 1
}
namespace eval ::wsd::signoff {
    variable tapless [llength [lsearch -all -inline -not -exact $row_cells $::wsd::row::tap_cell]]
}
test signoff-row-library-abut-coverage "the abutment array make wrote holds one row per row cell and all ordered pairs of the $::wsd::signoff::tapless tapless row cells of the descriptions, between taps (check_row_abut.py's pass line, counted against the descriptions here)" -body {
    set n [llength $::wsd::signoff::row_cells]
    set t $::wsd::signoff::tapless
    string match "*check_row_abut: PASS: wsd_rows_abut: $n rows, [expr {$n * (1 + 3 * $n)}] instances; all [expr {$t * $t}] ordered pairs of the $t tapless row cells of the descriptions*" \
        [lindex $::wsd::signoff::result 1]
} -result 1

test signoff-abut-coverage-case "deliberate test bug (tests/fixtures/c-abut-coverage/abut_first_cell_left_out.patch, on a copy of the shared build): a Makefile that builds the abutment array from every row cell but the first fails make row-abut, naming the cell never placed and the pairs missing" -body {
    set dir [::wsd::sandbox::copy_built signoff_abut_case]
    ::wsd::sandbox::patch $dir [file join $::wsd::root tests fixtures c-abut-coverage abut_first_cell_left_out.patch]
    # The row library's outputs go: make on a copy builds them anew, as on
    # a clean clone with this Makefile.
    file delete -force [file join $dir build rows]
    lassign [::wsd::sandbox::make $dir row-abut] rc out
    set first [lindex $::wsd::signoff::row_cells 0]
    set t $::wsd::signoff::tapless
    list [expr {$rc != 0}] [string match "*check_row_abut: FAIL: wsd_rows_abut: never placed: $first*" $out] \
        [string match "*FAIL: wsd_rows_abut: [expr {2 * $t - 1}] of [expr {$t * $t}] ordered pairs*" $out]
} -result {1 1 1}

test signoff-unchanged-area {make leaves the committed lib/area.md as it is} -body {
    ::wsd::signoff::same_file lib/area.md
} -result 1

# A divider's input-sensitivity step (its stimulus has a sensitivity line):
# the bench, its cross-check at each corner and the plot ran in make.
foreach cell $::wsd::signoff::cells {
    if {![::wsd::signoff::sensitivity_cell $cell]} continue
    test signoff-gate-sensitivity-$cell "make's output shows $cell's sensitivity bench, its cross-check's pass lines and the plot" -body {
        set out [lindex $::wsd::signoff::result 1]
        set res {}
        foreach c [dict get $::wsd::limits scl_table_corners] {
            lappend res [string match "*sensitivity_bench: $cell $c: * frequencies, *wrote *" $out] \
                [string match "*crosscheck_sensitivity: $c: * checks, 0 failed*" $out]
        }
        lappend res [string match "*sensitivity_plot: wrote */$cell/default/sens/sensitivity.png*" $out]
    } -result {1 1 1 1 1}
}

test signoff-second-make-runs-nothing {a second make in a row runs no step and changes no committed file} -body {
    lassign $::wsd::signoff::second rc out
    set changed {}
    foreach cell [concat $::wsd::signoff::cells $::wsd::signoff::row_cells] {
        foreach f [list cells/$cell/table.md cells/$cell/$cell.lef] {
            if {![::wsd::signoff::same_file $f]} { lappend changed $f }
        }
    }
    list $rc [::wsd::signoff::ran $out] $changed
} -result {0 {} {}}

# Editing a bench: make reruns that cell's simulation, cross-check and
# table and no other step. For an SCL cell make -n lists the steps (their
# rerun takes minutes of ngspice; that the benches give the committed
# tables again is shown by the clean build above); a row cell's are run.
foreach cell $::wsd::signoff::cells {
    test signoff-bench-edit-reruns-sim-$cell "editing the SCL bench makes make (-n) rerun $cell's simulation at each corner, its cross-check, check and table, no other step" -body {
        set dir [::wsd::sandbox::copy_built signoff_edit_scl]
        after 1100
        set f [open [file join $dir flow sim scl_bench.tcl] a]; puts $f "# edited by tests/signoff.test"; close $f
        lassign [::wsd::sandbox::make $dir signoff -n CELL=$cell] rc out
        list $rc [::wsd::signoff::ran $out] [llength [regexp -all -inline "scl_bench.tcl --cell $cell " $out]]
    } -result [list 0 [concat {scl_bench.tcl crosscheck_scl.tcl check_scl.tcl write_scl_table.tcl} \
        [expr {[::wsd::signoff::sensitivity_cell $cell] ? {sensitivity_bench.tcl crosscheck_sensitivity.tcl sensitivity_plot.tcl} : {}}]] \
        [llength [dict get $::wsd::limits scl_table_corners]]]
}
namespace eval ::wsd::signoff {
    # The first row cell with a device (a bench to rerun).
    variable bench_row ""
    foreach c $row_cells {
        if {$bench_row eq "" && [llength [::wsd::cell::flat_devices $c [::wsd::cell::params $c {}]]]} { set bench_row $c }
    }
}
test signoff-bench-edit-reruns-sim-row "editing the row bench reruns $::wsd::signoff::bench_row's simulation at each corner, its cross-check and table, no other step, and the table comes out the same" -body {
    set cell $::wsd::signoff::bench_row
    set dir [::wsd::sandbox::copy_built signoff_edit_row]
    after 1100
    set f [open [file join $dir flow sim row_bench.tcl] a]; puts $f "# edited by tests/signoff.test"; close $f
    lassign [::wsd::sandbox::make $dir signoff CELL=$cell] rc out
    list $rc [::wsd::signoff::ran $out] [llength [regexp -all -inline "row_bench.tcl --cell $cell " $out]] \
        [::wsd::signoff::same_file cells/$cell/table.md $dir]
} -result [list 0 {row_bench.tcl crosscheck_row.tcl write_row_table.tcl} [llength [dict get $::wsd::limits row_sim_corners]] 1]

if {![info exists ::wsd::in_runner]} {cleanupTests}
