# The junction gate of every extracted netlist (whetstone-div specification,
# §4, version 3: "every extracted netlist counts each diffusion junction
# once"; flow/magic/check_junctions.tcl, run by the Makefile on each
# extraction, after flow/magic/write_spice.tcl flattens a cell that holds
# instances). Inputs in tests/cases/junctions/. The real case is
# wsd_scl_div2 (the case c-div2-junctions): its layout is drawn once in a
# sandbox copy of the project (build/tests/junctions/box), extracted the
# way the flow did before the gate (with its instances kept) and the way it
# does now (make pex), and with the flattening removed by a planted patch.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
set ::env(PDK) ihp-sg13g2

namespace eval ::wsd::junctions {
    variable cases [file join $::wsd::root tests cases junctions]
    variable check [file join $::wsd::root flow magic check_junctions.tcl]
    variable work [file join $::wsd::root build tests junctions]
    variable tclsh [info nameofexecutable]
    variable div2 wsd_scl_div2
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
    proc check {path} {
        variable check
        variable tclsh
        return [run $tclsh $check $path]
    }
    proc case {name} { variable cases; return [file join $cases $name] }

    # The sandbox with wsd_scl_div2's layout drawn, once.
    variable box ""
    proc box {} {
        variable box
        variable div2
        if {$box ne ""} { return $box }
        set b [::wsd::sandbox::copy junctions/box]
        lassign [::wsd::sandbox::make $b layout CELL=$div2] rc out
        if {$rc} { error "make layout CELL=$div2 in the sandbox exited $rc:\n$out" }
        set box $b
        return $b
    }
    # The landed extraction: the layout with its instances kept.
    proc hierarchical {} {
        variable work
        variable div2
        set d [file join $work hierarchical]
        file delete -force $d
        file mkdir $d
        foreach m [glob -directory [file join [box] build $div2 default layout] *.mag] { file copy $m $d }
        file copy [case extract_hierarchical.tcl] $d
        set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
        set r [run bash -c "cd '$d' && WSD_CELL=$div2 [join $magic] extract_hierarchical.tcl </dev/null >extract.log 2>&1"]
        set out [file join $d ${div2}_hier_pex.spice]
        if {[lindex $r 0] != 0 || ![file exists $out]} { error "hierarchical extraction failed: $r (see $d/extract.log)" }
        return $out
    }
}

namespace eval ::wsd::junctions {

test junctions-good-passes {a netlist whose MOS devices all give positive as, ad, ps and pd passes, counting them (a continuation line read)} -body {
    lassign [check [case good.spice]] rc out
    list $rc [string match "*PASS*its 2 MOS devices*" $out]
} -result {0 1}

test junctions-zero-or-missing-fails {ad zero, ps zero, pd missing or as not a number fails, naming the device and the value} -body {
    set res {}
    foreach {f text} {ad_zero.spice "X1 (sg13_lv_nmos): ad=0" ps_zero.spice "X0 (sg13_lv_pmos): ps=0"
            pd_missing.spice "X1 (sg13_lv_nmos): pd missing" as_garbled.spice "X0 (sg13_lv_pmos): as=abc not a number"} {
        lassign [check [case $f]] rc out
        lappend res $rc [expr {[string first $text $out] >= 0 && [string match "*1 of 2 MOS devices*" $out]}]
    }
    set res
} -result {1 1 1 1 1 1 1 1}

test junctions-just-positive-passes {the limit is zero itself: an area of 1e-9 pF (just above it) passes} -body {
    set d [file join $::wsd::junctions::work tiny]
    file mkdir $d
    set f [open [case ad_zero.spice] r]; set t [read $f]; close $f
    set f [open [file join $d tiny.spice] w]; puts -nonewline $f [string map {"ad=0\n" "ad=1e-9p\n"} $t]; close $f
    lindex [check [file join $d tiny.spice]] 0
} -result 0

test junctions-nothing-checked-fails {a netlist without a MOS device, a missing file or bad arguments fail} -body {
    variable tclsh
    variable check
    list [lindex [check [case no_mos.spice]] 0] [string match "*nothing was checked*" [lindex [check [case no_mos.spice]] 1]] \
        [lindex [check [file join $::wsd::junctions::work none.spice]] 0] \
        [lindex [run $tclsh $check] 0] [lindex [run $tclsh $check a b] 0]
} -result {1 1 1 2 2}

test junctions-div2-hierarchical-fails {the case c-div2-junctions: wsd_scl_div2 extracted with its instances kept (the landed way) writes 18 of its 40 MOS devices with zero junction areas; the gate fails on it} -body {
    lassign [check [hierarchical]] rc out
    list $rc [regexp {: 18 of 40 MOS devices with a junction area or perimeter zero or missing} $out]
} -result {1 1}

test junctions-div2-flow-passes {make pex on wsd_scl_div2 (the flow flattens it first) passes the junction gate in the Makefile: 40 MOS devices, none with a zero area} -body {
    variable div2
    set b [box]
    lassign [::wsd::sandbox::make $b pex CELL=$div2] rc out
    set pex [file join $b build $div2 default extract ${div2}_pex.spice]
    list $rc [regexp {check_junctions: PASS: \S+: every junction area and perimeter of its 40 MOS devices is positive} $out] \
        [lindex [check $pex] 0]
} -result {0 1 0}

test junctions-no-flatten-patch-fails {deliberate test bug (tests/cases/junctions/no_flatten.patch, on a sandbox copy): without the flattening, make pex of wsd_scl_div2 stops at the junction gate and leaves no netlist} -body {
    variable div2
    variable work
    set b2 [::wsd::sandbox::copy junctions/no_flatten]
    # The same drawn layout: copy the first sandbox's build of the cell.
    file mkdir [file join $b2 build $div2 default]
    file copy [file join [box] build $div2 default layout] [file join $b2 build $div2 default layout]
    ::wsd::sandbox::patch $b2 [case no_flatten.patch]
    lassign [::wsd::sandbox::make $b2 pex CELL=$div2] rc out
    list [expr {$rc != 0}] [regexp {check_junctions: FAIL: .*18 of 40 MOS devices} $out] \
        [file exists [file join $b2 build $div2 default extract ${div2}_pex.spice]]
} -result {1 1 0}

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
