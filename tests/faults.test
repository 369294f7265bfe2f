# Planted faults of the whetstone-div specification, §9, on every SCL cell
# (the cells come from the descriptions, ::wsd::cell::known scl; no cell is
# named here). Each fault is applied to a copy, never to the product, its
# target chosen by a fixed rule per cell; the gate it targets must fail
# with its own FAIL line and a reason of the fault's kind (a crash, a
# missing file or a missing tool does not count), and each fault with a
# limit has a control just inside it.
#
#   1 spacing cut below the rule: tests/lib/fault_gds.py adds, to a copy of
#     the cell's GDS, one legal Metal1 box 0.175 um (M1.b is 0.18 um) below
#     the bottom edge of the ground rail (the Metal1 under the label of the
#     port of use "ground"), at the first place from the left with no other
#     Metal1 near; DRC fails on M1.b and nothing else. Control: 0.18 um passes.
#   2 the only contact of the tail node removed: patch
#     tests/cases/faults/tail_contact_removed.patch on the latch's generator,
#     which draws the latch of every SCL cell; both LVS gates fail.
#   3 two inputs of an asymmetric cell swapped, or an inner node cut: the
#     cell's own patch tests/cases/faults/inputs_swapped_or_node_cut.<cell>.patch
#     (a cell without one fails here); both LVS gates fail.
#   4 a LEF pin moved off its shape: on a copy of the committed LEF
#     cells/<cell>/<cell>.lef, the first RECT of the first input pin moved
#     0.5 um in x; flow/lef/lef_on_layout.py fails naming that pin.
#     Control: the unmodified LEF passes.
#   5 one device's W or L just past the LVS tolerance (LVS alone): on a copy
#     of the generated schematic, the first MOS line's W (the total over its
#     fingers) times 1.0125 and the first rppd's l times 1.015 (the kit's
#     netgen setup allows 1 %): netgen fails on property errors and the
#     KLayout deck fails. Controls: times 1.005 and 1.004 pass netgen; the
#     KLayout deck compares W and L exactly and fails them too.
#   6 two ports swapped on the .subckt line (LVS alone): on a copy of the
#     generated schematic, the first input and the first output port of the
#     top cell's .SUBCKT line swapped; the netgen gate fails on pin matching
#     (its positional wrapper). The KLayout deck does not check the top
#     cell's port order: it passes this copy, which is tested too, so that a
#     change of the deck shows here.
# The layout, schematic and extraction of each cell are built once per
# source variant (clean, each patch) in a copy of the project,
# build/tests/faults/src/<variant>; every gate run has a fresh folder
# build/tests/faults/<cell>/<case>/, and the gate scripts of the project are
# run directly on the damaged copies. Clean runs of both LVS gates are the
# controls of the faults 2 and 3.
# Reads the run's shared build (tests/lib/sandbox.tcl).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root tests lib faults.tcl]
source [file join $::wsd::root flow cell describe.tcl]

# The gate scripts read these; the Makefile sets them the same way.
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PYTHON_EXE)]} { set ::env(PYTHON_EXE) python3 }

namespace eval ::wsd::faults {
    variable cases [file join $::wsd::root tests cases faults]
    variable top [file join $::wsd::root build tests faults]
    variable built [dict create]
    file delete -force $top

    # Files a patch changes (its "+++ b/PATH" lines).
    proc patch_targets {patchfile} {
        set out {}
        foreach line [split [slurp $patchfile] \n] {
            if {[regexp {^\+\+\+ b/(\S+)} $line -> p]} { lappend out $p }
        }
        return $out
    }

    # The views of CELL built from the source VARIANT ("clean", or a patch in
    # tests/cases/faults/): {dir gds cdl ext}. Each variant is one copy of the
    # project, each cell built in it once; a failure is kept and raised again.
    proc build {variant cell} {
        variable built
        variable cases
        if {![dict exists $built $variant dir]} {
            set rc [catch {
                set dir [::wsd::sandbox::copy_built faults/src/$variant]
                if {$variant ne "clean"} {
                    set p [file join $cases $variant]
                    if {![file exists $p]} { error "planted fault $p does not exist" }
                    foreach t [patch_targets $p] {
                        if {![file exists [file join $dir $t]]} {
                            error "$variant patches $t, which does not exist (the generator it damages is missing)"
                        }
                    }
                    if {[catch {::wsd::sandbox::patch $dir $p} err]} {
                        error "$variant does not apply to the current sources (regenerate it): $err"
                    }
                }
                set dir
            } msg]
            dict set built $variant dir [list $rc $msg]
        }
        lassign [dict get $built $variant dir] rc dir
        if {$rc} { error $dir }
        if {![dict exists $built $variant $cell]} {
            set b [file join $dir build $cell default]
            set ext [file join $b extract ${cell}_lvs.spice]
            lassign [::wsd::sandbox::make $dir layout schematic $ext CELL=$cell] rc out
            set views [dict create dir $dir gds [file join $b layout $cell.gds] \
                cdl [file join $b schematic $cell.cdl] ext $ext]
            if {$rc} {
                set views "make layout schematic extract of $cell ($variant) exited $rc:\n[join [lrange [split $out \n] end-8 end] \n]"
            }
            dict set built $variant $cell [list $rc $views]
        }
        lassign [dict get $built $variant $cell] rc views
        if {$rc} { error $views }
        return $views
    }

    # A fresh run folder build/tests/faults/CELL/CASE.
    proc rundir {cell case} {
        variable top
        set d [file join $top $cell $case]
        file delete -force $d
        file mkdir $d
        return $d
    }

    # Run one gate of the project; returns {rc output}. rc 99: the script
    # did not exit normally (killed, not started).
    proc gate {name args} {
        set flow [file join $::wsd::root flow]
        switch -- $name {
            drc     { set cmd [list bash [file join $flow drc drc.sh] {*}$args] }
            klayout { set cmd [list bash [file join $flow lvs klayout_lvs.sh] {*}$args] }
            netgen  { set cmd [list bash [file join $flow lvs netgen_lvs.sh] {*}$args] }
            lef     { set cmd [list $::env(PYTHON_EXE) [file join $flow lef lef_on_layout.py] {*}$args] }
            default { error "unknown gate $name" }
        }
        set rc [catch {exec {*}$cmd 2>@1} out]
        if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}] }
        return [list $rc $out]
    }

    # The verdict of a gate run: "PASS" (exit 0 and the gate's PASS line),
    # "FAIL: <reason>" (non-zero exit and the gate's first FAIL line), else
    # "NO VERDICT (exit N): <last line>" (a crash, or a gate that said nothing).
    variable prefix {drc {DRC gate} klayout {KLayout LVS gate} netgen {netgen LVS gate} lef LEF-on-layout}
    proc verdict {name result} {
        variable prefix
        set p [dict get $prefix $name]
        lassign $result rc out
        if {$rc == 0 && [string first "$p PASS" $out] >= 0} { return PASS }
        if {$rc != 0 && $rc != 99} {
            foreach line [split $out \n] {
                if {[string match "$p FAIL: *" $line]} { return "FAIL: [string range $line [string length "$p FAIL: "] end]" }
            }
        }
        return "NO VERDICT (exit $rc): [lindex [split [string trim $out] \n] end]"
    }

    # Run gate NAME with ARGS and log its verdict; returns the verdict.
    proc run {cell case name args} {
        set v [verdict $name [gate $name {*}$args]]
        puts "    $cell $case: $name: $v"
        return $v
    }

    # Violated categories of a DRC run folder (drc.sh's drc_summary.txt).
    proc drc_categories {dir} {
        set f [file join $dir drc_summary.txt]
        if {![file exists $f]} { return "(no summary)" }
        set out {}
        foreach line [split [slurp $f] \n] {
            if {[regexp {^category (\S+) [1-9]} $line -> c]} { lappend out $c }
        }
        return $out
    }

    # Fault 1 on a copy of CELL's GDS at GAP um; returns {verdict categories}.
    proc m1_gap {cell case gap} {
        set v [build clean $cell]
        set d [rundir $cell $case]
        set ground [lindex [::wsd::cell::ports_of_use $cell ground] 0]
        if {$ground eq ""} { error "$cell has no port of use ground" }
        set gds [file join $d $cell.gds]
        puts "    [exec $::env(PYTHON_EXE) [file join $::wsd::root tests lib fault_gds.py] \
            [dict get $v gds] $gds $cell $ground $gap 2>@1]"
        set verdict [run $cell $case drc $gds $cell [file join $d drc]]
        list $verdict [drc_categories [file join $d drc]]
    }

    # A damaged copy of CELL's generated schematic: TRANSFORM is a command
    # prefix of faults.tcl applied to its text; runs GATE on it. Returns the verdict.
    proc schematic_case {cell case name transform} {
        set v [build clean $cell]
        set d [rundir $cell $case/$name]
        lassign [{*}[linsert $transform 1 [slurp [dict get $v cdl]]]] text was is
        puts "    $cell $case: schematic line \"$was\" -> \"$is\""
        set cdl [spit [file join $d $cell.cdl] $text]
        lvs $cell $case $name clean $cdl $d
    }

    # Gate NAME (klayout or netgen) on CELL's views of VARIANT against the
    # schematic CDL ("": the variant's own), in DIR/run (a fresh DIR when "").
    proc lvs {cell case name variant {cdl ""} {dir ""}} {
        set v [build $variant $cell]
        if {$cdl eq ""} { set cdl [dict get $v cdl] }
        if {$dir eq ""} { set dir [rundir $cell $case/$name] }
        set d [file join $dir run]
        switch -- $name {
            klayout { run $cell $case klayout [dict get $v gds] $cdl $cell $d }
            netgen  { run $cell $case netgen [dict get $v ext] $cdl $cell $d }
        }
    }

    # Fault 4 on a copy of CELL's committed LEF, its first input's first RECT
    # moved DX um in x (0: the unmodified copy).
    proc lef_case {cell case dx} {
        set v [build clean $cell]
        set d [rundir $cell $case]
        set committed [file join $::wsd::root cells $cell $cell.lef]
        if {![file exists $committed]} { error "$cell has no committed LEF $committed" }
        set text [slurp $committed]
        if {$dx != 0} {
            set pin [lindex [::wsd::cell::ports_of_direction $cell input] 0]
            lassign [lef_move_rect $text $cell $pin $dx] text was is
            puts "    $cell $case: pin $pin \"$was\" -> \"$is\""
        }
        run $cell $case lef [spit [file join $d $cell.lef] $text] [dict get $v gds] $cell
    }
}

# Reasons each gate gives for a fault of each kind (not for a crash, a
# missing file or a tool that did not run). check_netgen.tcl names the first
# failing line of netgen's output: a net or device count marked **Mismatch**,
# "Netlists do not match.", or a pin row marked **Mismatch**.
set kl_mismatch {FAIL: log reports a mismatch*}
set ng_property {FAIL: cell result "Netlists match uniquely with property errors."*}
set ng_mismatch {^FAIL: .*(\*\*Mismatch\*\*|do not match|failed pin matching|failed matching|failed to match)}

set scl_cells [::wsd::cell::known scl]
test faults-cells {the faults run on every SCL cell the descriptions state} -body {
    expr {[llength $scl_cells] > 0}
} -result 1

foreach cell $scl_cells {
    set in1  [lindex [::wsd::cell::ports_of_direction $cell input] 0]
    set out1 [lindex [::wsd::cell::ports_of_direction $cell output] 0]
    set own  inputs_swapped_or_node_cut.$cell.patch

    # ---- controls: the clean build passes both LVS gates
    test faults-clean-klayout-$cell "clean copy of $cell passes the KLayout LVS gate (control of faults 2, 3)" -body {
        ::wsd::faults::lvs $cell clean klayout clean
    } -result PASS
    test faults-clean-netgen-$cell "clean copy of $cell passes the netgen LVS gate (control of faults 2, 3)" -body {
        ::wsd::faults::lvs $cell clean netgen clean
    } -result PASS

    # ---- 1: spacing cut below the rule, on a copy of the GDS
    test fault-m1-spacing-$cell "$cell: Metal1 box 0.175 um below the ground rail fails DRC on M1.b alone" -body {
        lassign [::wsd::faults::m1_gap $cell m1_gap_0.175 0.175] v cats
        list [string match {FAIL: * violation(s) in 1 categories*} $v] $cats
    } -result {1 M1.b}
    test fault-m1-spacing-control-$cell "$cell: the same box at exactly 0.18 um (M1.b) passes DRC" -body {
        lindex [::wsd::faults::m1_gap $cell m1_gap_0.18 0.18] 0
    } -result PASS

    # ---- 2: the only contact of the tail node removed (patch on the latch's generator)
    test fault-tail-contact-klayout-$cell "$cell: tail node's only contact removed fails the KLayout LVS gate" -body {
        ::wsd::faults::lvs $cell tail_contact klayout tail_contact_removed.patch
    } -match glob -result $kl_mismatch
    test fault-tail-contact-netgen-$cell "$cell: tail node's only contact removed fails the netgen LVS gate" -body {
        ::wsd::faults::lvs $cell tail_contact netgen tail_contact_removed.patch
    } -match regexp -result $ng_mismatch

    # ---- 3: two inputs swapped, or an inner node cut (the cell's own patch)
    test fault-swap-or-cut-klayout-$cell "$cell: $own fails the KLayout LVS gate" -body {
        ::wsd::faults::lvs $cell swap_or_cut klayout $own
    } -match glob -result $kl_mismatch
    test fault-swap-or-cut-netgen-$cell "$cell: $own fails the netgen LVS gate" -body {
        ::wsd::faults::lvs $cell swap_or_cut netgen $own
    } -match regexp -result $ng_mismatch

    # ---- 4: a LEF pin moved off its shape, on a copy of the committed LEF
    test fault-lef-pin-moved-$cell "$cell: pin $in1 of the committed LEF moved 0.5 um in x fails the LEF-on-layout check naming it" -body {
        ::wsd::faults::lef_case $cell lef_pin_moved 0.5
    } -match glob -result "FAIL: pin $in1: *"
    test fault-lef-control-$cell "$cell: the unmodified committed LEF passes the LEF-on-layout check" -body {
        ::wsd::faults::lef_case $cell lef_unmodified 0
    } -result PASS

    # ---- 5: one device's W or L just past the tolerance, on a copy of the schematic
    foreach {what class key past inside} {w mos W 1.0125 1.005 l rppd l 1.015 1.004} {
        test fault-$what-past-netgen-$cell "$cell: first $class $key x $past (past the setup's 1 %) fails netgen on property errors" -body {
            ::wsd::faults::schematic_case $cell ${what}_x$past netgen [list ::wsd::faults::cdl_scale $class $key $past]
        } -match glob -result $ng_property
        test fault-$what-past-klayout-$cell "$cell: first $class $key x $past fails the KLayout LVS gate" -body {
            ::wsd::faults::schematic_case $cell ${what}_x$past klayout [list ::wsd::faults::cdl_scale $class $key $past]
        } -match glob -result $kl_mismatch
        test fault-$what-inside-netgen-$cell "$cell: first $class $key x $inside (inside 1 %) passes netgen (control)" -body {
            ::wsd::faults::schematic_case $cell ${what}_x$inside netgen [list ::wsd::faults::cdl_scale $class $key $inside]
        } -result PASS
        test fault-$what-inside-klayout-$cell "$cell: first $class $key x $inside fails the KLayout deck, which compares $key exactly" -body {
            ::wsd::faults::schematic_case $cell ${what}_x$inside klayout [list ::wsd::faults::cdl_scale $class $key $inside]
        } -match glob -result $kl_mismatch
    }

    # ---- 6: two ports swapped on the top cell's .SUBCKT line
    test fault-ports-swapped-netgen-$cell "$cell: $in1 and $out1 swapped on the .SUBCKT line fail the netgen gate (positional wrapper)" -body {
        ::wsd::faults::schematic_case $cell ports_swapped netgen [list ::wsd::faults::cdl_swap_ports $cell $in1 $out1]
    } -match regexp -result "^FAIL: (a line \\(pin, device or net count\\) is marked \\*\\*Mismatch\\*\\*: \"$in1 +\\|$out1 |pin matching failed)"
    test fault-ports-swapped-klayout-$cell "$cell: the KLayout deck does not check the top cell's port order: the swapped copy passes it" -body {
        ::wsd::faults::schematic_case $cell ports_swapped klayout [list ::wsd::faults::cdl_swap_ports $cell $in1 $out1]
    } -result PASS
}

if {![info exists ::wsd::in_runner]} {cleanupTests}
