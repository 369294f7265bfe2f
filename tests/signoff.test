# The README's main job, `make`, on a clean copy of the project: every gate
# of every cell passes, SCL and row cells, and the row library's checks
# (whetstone-div specification, §3, §8); the tables, LEFs and the area
# table it writes equal the committed ones byte for byte (so a fresh
# clone stays clean); a second `make` runs no step; editing a bench reruns
# that cell's simulation and nothing else, and the rerun writes the same
# table.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config limits.tcl]
source [file join $::wsd::root config row_template.tcl]

namespace eval ::wsd::signoff {
    variable dir [::wsd::sandbox::copy signoff]
    variable cells [::wsd::cell::known scl]
    variable row_cells [lsort [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]]]
    variable jobs [expr {[catch {exec nproc} n] ? 2 : $n}]
    puts "signoff: make -j$jobs on a copy ([llength $cells] SCL and [llength $row_cells] row cells, several minutes)"
    variable result [::wsd::sandbox::make $dir all -j$jobs]
    variable second [::wsd::sandbox::make $dir all -j$jobs]
    # Scripts whose names in make's output show that a step ran.
    variable tool_steps {draw_cell.tcl write_gds.tcl write_cdl.tcl drc.sh klayout_lvs.sh netgen_lvs.sh extract.tcl
        scl_bench.tcl crosscheck_scl.tcl check_scl.tcl write_scl_table.tcl write_lef.tcl originality.py layout_png.py
        sensitivity_bench.tcl crosscheck_sensitivity.tcl sensitivity_plot.tcl
        row_frame.py frame_cdl.tcl extract_gds.tcl check_physical.py row_bench.tcl write_row_table.tcl
        write_site_lef.tcl row_abut_array.py area_table.tcl}
    proc ran {out} {
        variable tool_steps
        lmap s $tool_steps { if {[string first $s $out] < 0} continue; set s }
    }
    proc same_file {rel} {
        variable dir
        set a [file join $::wsd::root $rel]
        set b [file join $dir $rel]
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
        lappend checks lvs-klayout "*KLayout LVS gate PASS: $top:*" lvs-netgen "*netgen LVS gate PASS: $top *"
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
test signoff-unchanged-area {make leaves the committed lib/area.md as it is} -body {
    ::wsd::signoff::same_file lib/area.md
} -result 1

# A divider's input-sensitivity step (its stimulus has a sensitivity line):
# the bench, its cross-check at each corner and the plot ran in make.
foreach cell $::wsd::signoff::cells {
    if {[exec [info nameofexecutable] [file join $::wsd::root flow sim sensitivity_info.tcl] $cell] ne "yes"} continue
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

test signoff-bench-edit-reruns-sim {editing a bench reruns that cell's simulation, cross-check and table, no other step, and the table comes out the same} -body {
    set dir $::wsd::signoff::dir
    after 1100
    set f [open [file join $dir flow sim scl_bench.tcl] a]; puts $f "# edited by tests/signoff.test"; close $f
    lassign [::wsd::sandbox::make $dir signoff CELL=wsd_scl_latch] rc out
    list $rc [::wsd::signoff::ran $out] [llength [regexp -all -inline {scl_bench.tcl --cell wsd_scl_latch} $out]] \
        [::wsd::signoff::same_file cells/wsd_scl_latch/table.md]
} -result {0 {scl_bench.tcl crosscheck_scl.tcl check_scl.tcl write_scl_table.tcl} 2 1}

if {![info exists ::wsd::in_runner]} {cleanupTests}
