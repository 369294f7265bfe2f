# Planted faults of the whetstone-div specification, §9, on every row cell
# (the cells come from the descriptions, ::wsd::cell::known row_logic and
# row_physical; no cell is named in a loop list). Each fault is applied to a
# copy of a generated output (GDS, CDL, LEF) or, for the divider, a source
# patch applied to a copy of the project; its target is chosen by a fixed
# rule per cell (tests/lib/row_fault_gds.py, tests/lib/row_faults.tcl). The
# gate it targets must fail with its own FAIL line and a reason of the
# fault's kind (a crash, a missing file or a missing tool does not count).
# "The frame" is the flat wsd_tap | cell | wsd_tap GDS that DRC, the KLayout
# deck and Magic's extraction read; the tap is checked on its own GDS.
#
#   1 spacing cut below the rule (DRC): on a copy of the frame (tap: its own
#     GDS) one Metal1 box 0.175 um below the bottom edge of the cell's VSS
#     rail (M1.b is 0.18 um), inside the cell's x range, at the first place
#     from its left edge with no Metal1 but the rail within 0.6 um. All
#     cells' copies go into one GDS, each a cell of its own, with one clean
#     copy of the first cell with a device beside them, and DRC runs once
#     (one run of the deck costs 20 s; each of its items names its cell):
#     each cell must have M1.b items, all at its box, and no other; the
#     clean copy must have none (the multi-item case: one cell of two
#     damaged fails, naming it). Control, once: the first cell with a
#     device, its box at 0.18 um, passes DRC alone.
#   2 the only contact of a node removed (both LVS): on a copy of the frame,
#     cells with an input: the gate contacts (Cont on GatPoly off Activ)
#     under the Metal1 of the first input's label; cells with devices and
#     no input (tie cells, decaps): the gate contacts of the GatPoly that
#     forms the first gate (GatPoly over Activ, the leftmost, then lowest:
#     the first MOS device reading the layout left to right). KLayout on the
#     copy and netgen on Magic's extraction of it (flow/magic/extract_gds.tcl)
#     both fail. The tap: its substrate tie's contacts removed fail the
#     physical check (flow/row/check_physical.py) on its "ties" item.
#   3 an inner node cut (both LVS and the row bench), on cells with an input
#     and an output: on a copy of the frame, the leftmost Metal1 polygon off
#     the rails that joins, through Cont, an NMOS and a PMOS source/drain
#     (the first stage's output) loses the slab across it between the
#     template's nmos_top and pmos_bottom (the lowest part of that band
#     clear of the net's pin shapes and labels: a pin between the bands
#     stays on its Metal1, so the port survives); both LVS gates fail and
#     flow/sim/row_bench.tcl on Magic's extraction with parasitics of the
#     copy fails at typ. Cells with two inputs or more: the first two
#     inputs' texts swapped on a copy of the frame; both LVS gates fail.
#     The divider (spec-named: D and clock swapped on wsd_tspc_div2): the
#     patch tests/cases/faults/tspc_d_clk_swapped.patch on a copy of the
#     project, its frame and extractions rebuilt there; both LVS gates and
#     the row bench fail. A missing patch or cell fails that test.
#     Does not apply to tie cells and decaps (no input: no first stage
#     whose output could be cut; their inner node is fault 2's target).
#     The input swap needs two inputs: a one-input cell gets the cut alone.
#   4 a LEF pin moved off its shape: on a copy of the committed LEF, the
#     first RECT of the first signal pin moved 0.5 um in x (a cell without a
#     signal pin: the power pin's RECT moved 0.5 um in y, off its rail);
#     flow/lef/lef_on_layout.py fails naming the pin. Control: the
#     unmodified LEF passes. A cell without a committed LEF fails.
#   5 one device's W just past the LVS tolerance (LVS alone): on a copy of
#     the cell's CDL, the first MOS line's W times 1.0125, the frame's CDL
#     rebuilt from it (flow/row/frame_cdl.tcl); netgen fails on property
#     errors, KLayout (W compared exactly) fails. Control, once on the
#     first cell with a device: times 1.005 passes netgen.
#   6 two ports swapped on the .subckt line (LVS alone): on a copy of the
#     cell's CDL, the first input and the first output swapped (one signal
#     port: it and the ground port; none: power and ground), the frame's
#     CDL rebuilt from it; both LVS gates fail (the frame instantiates the
#     cell by position).
# Cells without a device (the tap, fills): faults 2, 3, 5 and 6 do not
# apply, there is no device and no schematic to damage; the stated physical
# check stands in for LVS, and its alternatives run instead: a copy of the
# cell's GDS with a GatPoly box at its centre fails it (item "layers"), a
# copy with a 0.2 um gap cut across the VSS rail at its centre fails it
# (item "rails"); the clean GDS passes it (control).
# The multi-item case of the tap: a frame copy with only the left tap's ties
# removed passes the kit's DRC (LU.a/LU.b: the right tap is within 20 um of
# every device of a frame), so it is no test; the one-of-two case is the
# fault-1 DRC run above, and the physical check of a tap with one of its two
# ties broken (fault 2 of the tap).
#
# Clean views of every cell are built once in a copy of the project
# (build/tests/row_faults/src); a generated Makefile
# (build/tests/row_faults/Makefile) runs every case as its own job, each in
# build/tests/row_faults/<cell>/<case>/, `make -k -j<cores>`; each job writes
# its verdicts to verdict.tcl there, which the tests below read. Clean runs
# of both LVS gates (and of the bench where fault 3 runs) are the controls.
# Reads the run's shared build (tests/lib/sandbox.tcl).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib row_faults.tcl]

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PYTHON_EXE)]} { set ::env(PYTHON_EXE) python3 }

set ::wsd::rowfaults::out [file join $::wsd::root build tests row_faults]
set row_cells [::wsd::rowfaults::cells]

test row-faults-cells {the faults run on every row cell the descriptions state} -body {
    expr {[llength $row_cells] > 0}
} -result 1

set t0 [clock seconds]
lassign [::wsd::rowfaults::run_all $::wsd::rowfaults::out] make_rc make_out
puts "    row_faults: [llength $row_cells] cells, every case in [expr {[clock seconds] - $t0}] s (make exit $make_rc)"
# make's own failure (a job that could not start) shows here; each case's
# verdict file, not make's status, decides its tests
if {$make_rc} { puts [join [lrange [split $make_out \n] end-10 end] \n] }

# Reasons each gate gives for a fault of each kind.
set kl_mismatch {FAIL: log reports a mismatch*}
set ng_property {FAIL: cell result "Netlists match uniquely with property errors."*}
set ng_mismatch {^FAIL: .*(\*\*Mismatch\*\*|do not match|failed pin matching|failed matching|failed to match|with port errors)}
set bench_fail {^FAIL: .}

# A case's gate verdict (logged), its damage report, its extra items.
proc ::wsd::rowfaults::v {cell case gate} {
    variable out
    set v [gate_verdict $out $cell $case $gate]
    puts "    $cell $case: $gate: $v"
    return $v
}
proc ::wsd::rowfaults::what {cell case} { variable out; dict get [result $out $cell $case] what }
proc ::wsd::rowfaults::extra {cell case} { variable out; dict get [result $out $cell $case] extra }

# ---- fault 1, all cells in one DRC run; its control once
test row-fault-m1-run {the DRC run of every cell's fault-1 copy fails} -body {
    ::wsd::rowfaults::v all m1_gap drc
} -match glob -result {FAIL: *}
test row-fault-m1-clean-member {the clean copy in the fault-1 DRC run has no item (one damaged cell of two fails, naming it)} -body {
    set e [::wsd::rowfaults::extra all m1_gap]
    set clean [dict get $e clean]
    list [expr {$clean ne ""}] [lmap it [dict get $e items] { if {[lindex $it 1] ne $clean} continue; set it }]
} -result {1 {}}
test row-fault-m1-control {the first cell with a device, its Metal1 box at exactly 0.18 um (M1.b), passes DRC} -body {
    ::wsd::rowfaults::v all m1_gap_control drc
} -result PASS

foreach cell $row_cells {
    set cases [::wsd::rowfaults::cases $cell]

    test row-fault-m1-spacing-$cell "$cell: Metal1 box 0.175 um below the VSS rail fails DRC on M1.b, only at the box" -body {
        set e [::wsd::rowfaults::extra $cell m1_gap]
        puts "    $cell m1_gap: [::wsd::rowfaults::what $cell m1_gap]"
        set items [expr {[dict exists $e items] ? [dict get $e items] : {}}]
        list [string match {FAIL: *} [::wsd::rowfaults::v $cell m1_gap drc]] [lsort -unique [lmap it $items {lindex $it 0}]] \
            [expr {[dict exists $e box] && [::wsd::rowfaults::items_at_box $items [dict get $e box]]}]
    } -result {1 M1.b 1}

    if {"physical_clean" in $cases} {
        test row-fault-physical-control-$cell "$cell: the clean GDS passes the physical check" -body {
            ::wsd::rowfaults::v $cell physical_clean physical
        } -result PASS
        foreach {case item text} {
            gatpoly layers "a GatPoly box added"
            rail_gap rails "a 0.2 um gap in the VSS rail"
            tie_contacts ties "the substrate tie's contacts removed"
        } {
            if {$case ni $cases} continue
            test row-fault-physical-$case-$cell "$cell: $text fails the physical check on its item $item" -body {
                puts "    $cell $case: [::wsd::rowfaults::what $cell $case]"
                ::wsd::rowfaults::v $cell $case physical
            } -match regexp -result "^FAIL: \\d+ of \\d+ items failed \\((\[^)\]*, )?${item}(, \[^)\]*)?\\)"
        }
    }

    if {"clean" in $cases} {
        test row-fault-clean-klayout-$cell "clean frame of $cell passes the KLayout LVS gate (control)" -body {
            ::wsd::rowfaults::v $cell clean klayout
        } -result PASS
        test row-fault-clean-netgen-$cell "clean frame of $cell passes the netgen LVS gate (control)" -body {
            ::wsd::rowfaults::v $cell clean netgen
        } -result PASS

        # ---- 2
        test row-fault-contact-klayout-$cell "$cell: the only contact of a node removed fails the KLayout LVS gate" -body {
            puts "    $cell contact: [::wsd::rowfaults::what $cell contact]"
            ::wsd::rowfaults::v $cell contact klayout
        } -match glob -result $kl_mismatch
        test row-fault-contact-netgen-$cell "$cell: the only contact of a node removed fails the netgen LVS gate" -body {
            ::wsd::rowfaults::v $cell contact netgen
        } -match regexp -result $ng_mismatch

        # ---- 3
        if {"cut" in $cases} {
            test row-fault-bench-control-$cell "clean frame of $cell passes the row bench at typ (control)" -body {
                ::wsd::rowfaults::v $cell clean bench
            } -result PASS
            foreach {gate pattern how} [list klayout $kl_mismatch glob netgen $ng_mismatch regexp bench $bench_fail regexp] {
                test row-fault-cut-$gate-$cell "$cell: the first stage's output cut fails the $gate gate" -body {
                    puts "    $cell cut: [::wsd::rowfaults::what $cell cut]"
                    ::wsd::rowfaults::v $cell cut $gate
                } -match $how -result $pattern
            }
        }
        if {"swap_inputs" in $cases} {
            foreach {gate pattern how} [list klayout $kl_mismatch glob netgen $ng_mismatch regexp] {
                test row-fault-swap-inputs-$gate-$cell "$cell: its first two inputs' labels swapped fail the $gate gate" -body {
                    puts "    $cell swap_inputs: [::wsd::rowfaults::what $cell swap_inputs]"
                    ::wsd::rowfaults::v $cell swap_inputs $gate
                } -match $how -result $pattern
            }
        }

        # ---- 5
        test row-fault-w-past-netgen-$cell "$cell: first MOS W x 1.0125 (past the setup's 1 %) fails netgen on property errors" -body {
            puts "    $cell w_past: [::wsd::rowfaults::what $cell w_past]"
            ::wsd::rowfaults::v $cell w_past netgen
        } -match glob -result $ng_property
        test row-fault-w-past-klayout-$cell "$cell: first MOS W x 1.0125 fails the KLayout LVS gate" -body {
            ::wsd::rowfaults::v $cell w_past klayout
        } -match glob -result $kl_mismatch
        if {$cell eq [::wsd::rowfaults::control_cell]} {
            test row-fault-w-inside-netgen-$cell "$cell: first MOS W x 1.005 (inside 1 %) passes netgen (control, once)" -body {
                puts "    $cell w_inside: [::wsd::rowfaults::what $cell w_inside]"
                ::wsd::rowfaults::v $cell w_inside netgen
            } -result PASS
        }

        # ---- 6
        foreach {gate pattern how} [list klayout $kl_mismatch glob netgen $ng_mismatch regexp] {
            test row-fault-ports-swapped-$gate-$cell "$cell: two ports swapped on the cell's .SUBCKT line fail the $gate gate" -body {
                puts "    $cell ports: [::wsd::rowfaults::what $cell ports]"
                ::wsd::rowfaults::v $cell ports $gate
            } -match $how -result $pattern
        }
    }

    # ---- 4
    test row-fault-lef-pin-moved-$cell "$cell: a pin of the committed LEF moved 0.5 um fails the LEF-on-layout check naming it" -body {
        set e [::wsd::rowfaults::extra $cell lef_pin]
        puts "    $cell lef_pin: [::wsd::rowfaults::what $cell lef_pin]"
        set verdict [::wsd::rowfaults::v $cell lef_pin lef]
        expr {[dict exists $e pin] && [string match "FAIL: pin [dict get $e pin]: *" $verdict] ? 1 : $verdict}
    } -result 1
    test row-fault-lef-control-$cell "$cell: the unmodified committed LEF passes the LEF-on-layout check" -body {
        ::wsd::rowfaults::v $cell lef_clean lef
    } -result PASS
}

# ---- fault 3 on the divider: D and clock swapped (its own patch)
set tspc $::wsd::rowfaults::tspc_cell
foreach {gate pattern how} [list klayout $kl_mismatch glob netgen $ng_mismatch regexp bench $bench_fail regexp] {
    test row-fault-d-clk-swapped-$gate-$tspc "$tspc: D and clock swapped (tests/cases/faults/tspc_d_clk_swapped.patch) fail the $gate gate" -body {
        ::wsd::rowfaults::v $tspc d_clk_swapped $gate
    } -match $how -result $pattern
}

if {![info exists ::wsd::in_runner]} {cleanupTests}
