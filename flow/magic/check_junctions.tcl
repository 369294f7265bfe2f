# Junction gate of an extracted netlist (whetstone-div specification, §4,
# version 3: "every extracted netlist counts each diffusion junction once. A
# device whose drawn diffusion comes out with zero junction area or
# perimeter (the kit's models then add default areas on top of those lumped
# elsewhere) fails, in flat and hierarchical cells alike").
#
#   tclsh flow/magic/check_junctions.tcl NETLIST
#
# Every MOS device of the kit (sg13_lv_nmos, sg13_lv_pmos; the names are
# flow/sim/scl_lib.tcl's mos_models) in NETLIST must give as, ad, ps and pd,
# each a positive number: the kit's sg13_lv_nmos/pmos subcircuits
# (sg13g2_moslv_mod.lib) take "as = 0" as "not given" and compute a default
# area, so a zero written by Magic where it lumped a shared diffusion onto
# another device counts that junction twice. A netlist without a MOS device
# fails too (nothing would have been checked). Read by hand here, not by
# netgen or Magic: neither reports a device's junction parameters; the
# reader is the benches' (scl_lib's logical_lines, spice_value).
# Exit 0 with "check_junctions: PASS: ..."; 1 naming each device and value
# that fails (or an unreadable netlist); 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $::wsd::root flow sim scl_lib.tcl]

proc ::wsd::junction_faults {text} {
    set models $::wsd::sim::mos_models
    set devices 0
    set faults {}
    foreach numbered [::wsd::sim::logical_lines $text] {
        set tok [regexp -all -inline {\S+} [lindex $numbered 1]]
        if {![llength $tok] || ![string match -nocase {[xm]*} [lindex $tok 0]]} continue
        set model ""
        set params [dict create]
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } elseif {[string tolower $t] in $models} {
                set model [string tolower $t]
            }
        }
        if {$model eq ""} continue
        incr devices
        set bad {}
        foreach k {as ad ps pd} {
            if {![dict exists $params $k]} { lappend bad "$k missing"; continue }
            if {[catch {::wsd::sim::spice_value [dict get $params $k]} v]} {
                lappend bad "$k=[dict get $params $k] not a number"
            } elseif {$v <= 0} {
                lappend bad "$k=[dict get $params $k]"
            }
        }
        if {[llength $bad]} { lappend faults "[lindex $tok 0] ($model): [join $bad {, }]" }
    }
    return [dict create devices $devices faults $faults]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/magic/check_junctions.tcl NETLIST"
        exit 2
    }
    set path [lindex $argv 0]
    if {![file readable $path]} {
        puts stderr "check_junctions: FAIL: netlist missing or unreadable: $path"
        exit 1
    }
    set f [open $path r]; set text [read $f]; close $f
    if {[catch {::wsd::junction_faults $text} r]} {
        puts stderr "check_junctions: FAIL: $path: $r"
        exit 1
    }
    if {[dict get $r devices] == 0} {
        puts stderr "check_junctions: FAIL: $path holds no MOS device of the kit ([join $::wsd::sim::mos_models {, }]): nothing was checked"
        exit 1
    }
    set n [llength [dict get $r faults]]
    if {$n} {
        puts stderr "check_junctions: FAIL: $path: $n of [dict get $r devices] MOS devices with a junction area or perimeter zero or missing (the kit's model then adds its default on top of the area lumped elsewhere):"
        foreach x [dict get $r faults] { puts stderr "  $x" }
        exit 1
    }
    puts "check_junctions: PASS: $path: every junction area and perimeter of its [dict get $r devices] MOS devices is positive"
    exit 0
}
