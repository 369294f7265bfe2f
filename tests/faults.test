# Planted faults of the whetstone-div specification, §9, on wsd_scl_latch.
# Each is a patch in tests/cases/faults/ applied to a copy of the project
# (never to the product); the gate named in the patch must fail on it.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::faults {
    variable cases [file join $::wsd::root tests cases faults]
    # Run TARGETS on a copy with PATCH applied; returns {rc output} of the
    # first target that fails, or {0 output-of-last} when all pass.
    proc run {name patch targets} {
        variable cases
        set dir [::wsd::sandbox::copy faults/$name]
        if {$patch ne ""} { ::wsd::sandbox::patch $dir [file join $cases $patch] }
        foreach t $targets {
            lassign [::wsd::sandbox::make $dir $t] rc out
            if {$rc != 0} { return [list $rc $out] }
        }
        return [list 0 $out]
    }
    # 1 when the run failed (non-zero) and its output names the expected
    # gate's verdict: the fault was caught by that gate, not by a crash.
    proc caught {result pattern} {
        lassign $result rc out
        expr {$rc != 0 && [string match $pattern $out]}
    }
}

test fault-m1-spacing {Metal1 spacing just below M1.b fails the DRC gate, on M1.b} -body {
    set r [::wsd::faults::run m1 m1_spacing_below_rule.patch drc]
    list [::wsd::faults::caught $r {*DRC gate FAIL*}] [regexp {M1\.b} [lindex $r 1]]
} -result {1 1}

test fault-tail-contact-klayout {tail node's contact removed fails the KLayout LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run tail_kl tail_contact_removed.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

test fault-tail-contact-netgen {tail node's contact removed fails the netgen LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run tail_ng tail_contact_removed.patch lvs-netgen] {*netgen LVS gate FAIL*}
} -result 1

test fault-w-past-tolerance-klayout {one device W +1.25 % fails the KLayout LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run w_kl schematic_w_past_tolerance.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

test fault-w-past-tolerance-netgen {one device W +1.25 %, past netgen's 1 %, fails the netgen LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run w_ng schematic_w_past_tolerance.patch lvs-netgen] {*netgen LVS gate FAIL*property errors*}
} -result 1

test fault-w-inside-tolerance-netgen {one device W +0.5 %, inside netgen's 1 %, passes netgen} -body {
    lassign [::wsd::faults::run w_in_ng schematic_w_inside_tolerance.patch lvs-netgen] rc out
    set rc
} -result 0

test fault-w-inside-tolerance-klayout {one device W +0.5 % fails the KLayout deck, which compares W exactly} -body {
    ::wsd::faults::caught [::wsd::faults::run w_in_kl schematic_w_inside_tolerance.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

test fault-ports-swapped {Q and QN swapped on the schematic's .SUBCKT line fail LVS (netgen's positional wrapper)} -body {
    ::wsd::faults::caught [::wsd::faults::run swap schematic_ports_swapped.patch lvs] {*netgen LVS gate FAIL*Mismatch*}
} -result 1

test fault-lef-pin-moved {a LEF pin moved off its shape fails the LEF check} -body {
    ::wsd::faults::caught [::wsd::faults::run lef lef_pin_moved.patch lef] {*LEF-on-layout FAIL: pin D*}
} -result 1


test fault-inputs-swapped-klayout {inputs D and CK swapped in the layout fail the KLayout LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run in_kl inputs_d_ck_swapped.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

test fault-inputs-swapped-netgen {inputs D and CK swapped in the layout fail the netgen LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run in_ng inputs_d_ck_swapped.patch lvs-netgen] {*netgen LVS gate FAIL*}
} -result 1

test fault-rppd-l-past-tolerance-klayout {one load resistor l +1.5 % fails the KLayout LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run l_kl schematic_rppd_l_past_tolerance.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

test fault-rppd-l-past-tolerance-netgen {one load resistor l +1.5 %, past netgen's 1 %, fails the netgen LVS gate} -body {
    ::wsd::faults::caught [::wsd::faults::run l_ng schematic_rppd_l_past_tolerance.patch lvs-netgen] {*netgen LVS gate FAIL*property errors*}
} -result 1

test fault-rppd-l-inside-tolerance-netgen {one load resistor l +0.4 %, inside netgen's 1 %, passes netgen} -body {
    lassign [::wsd::faults::run l_in_ng schematic_rppd_l_inside_tolerance.patch lvs-netgen] rc out
    set rc
} -result 0

test fault-rppd-l-inside-tolerance-klayout {one load resistor l +0.4 % fails the KLayout deck, which compares exactly} -body {
    ::wsd::faults::caught [::wsd::faults::run l_in_kl schematic_rppd_l_inside_tolerance.patch lvs-klayout] {*KLayout LVS gate FAIL*}
} -result 1

if {![info exists ::wsd::in_runner]} {cleanupTests}
