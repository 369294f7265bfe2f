# Prints the output-capacitance figures of a cell (flow/sim/output_caps.tcl
# results and the independent check_output_caps.tcl) as a markdown
# section for its table (cells/<cell>/table.md).
#
#   tclsh flow/sim/write_caps_section.tcl --results RESULTS.tcl --check CHECK.tcl [--command TEXT]
#
# Prints nothing and exits 1 when either file is missing, garbled or lacks
# a value, when the check did not pass, or checked other results, another
# netlist or other values (a stale check): the section shows checked
# figures only. A mismatch past the target is printed as such (the step's
# gate fails on it). Exit 2 on bad arguments. Tests: tests/caps.test.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}

namespace eval ::wsd::capsection {}

proc ::wsd::capsection::fail {msg} { return -code error -errorcode {WSD CAPSECTION} $msg }

# A results or check file: scl_lib.tcl's reader of one dict, its errors
# as this script's.
source [file join $::wsd::root flow sim scl_lib.tcl]
proc ::wsd::capsection::read_dict {path keys} {
    if {[catch {::wsd::sim::read_dict $path "file" $keys} d]} { fail $d }
    return $d
}

proc ::wsd::capsection::number {path what v} {
    if {![string is double -strict $v] || $v != $v} { fail "$path: $what '$v' is not a number" }
    return $v
}

# Path relative to the project root when inside it.
proc ::wsd::capsection::rel {path} {
    set p [file normalize $path]
    set root [file normalize $::wsd::root]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

proc ::wsd::capsection::section {results check command} {
    set r [read_dict $results {cell netlist outputs cap_F mismatch mismatch_max mismatch_max_source gate
        capacitors frequency_Hz definition corner}]
    set c [read_dict $check {cell netlist results tolerance outputs sum_F bench_F deviation order mismatch verdict}]
    if {[dict get $c verdict] ne "PASS"} { fail "$check: the check did not pass (verdict [dict get $c verdict])" }
    if {[file normalize [dict get $c results]] ne [file normalize $results]} {
        fail "$check checked [dict get $c results], not $results"
    }
    if {[file normalize [dict get $c netlist]] ne [file normalize [dict get $r netlist]] || [dict get $c cell] ne [dict get $r cell]
            || [dict get $c outputs] ne [dict get $r outputs]} {
        fail "$check is of another cell, output pair or netlist than $results"
    }
    # A check of an earlier run of the bench in the same folder is stale.
    if {[dict get $c bench_F] ne [dict get $r cap_F]} {
        fail "$check checked the values [dict get $c bench_F], $results holds [dict get $r cap_F] (stale)"
    }
    set cell [dict get $r cell]
    set pair [dict get $r outputs]
    if {[llength $pair] != 2} { fail "$results: outputs '$pair' is not a pair" }
    lassign $pair t k
    foreach p $pair {
        foreach {src key} [list $r cap_F $c sum_F $c deviation] {
            if {![dict exists $src $key $p]} { fail "no $key of $p" }
            number $results "$key $p" [dict get $src $key $p]
        }
    }
    set m [number $results mismatch [dict get $r mismatch]]
    set max [number $results mismatch_max [dict get $r mismatch_max]]
    set tol [number $check tolerance [dict get $c tolerance]]
    set fF [lmap p $pair { format %.3f [expr {[dict get $r cap_F $p] * 1e15}] }]
    set meets [expr {[dict get $r gate] eq "PASS" ? "met" : "missed"}]

    set s "## $cell: extracted capacitance of the output pair\n\n"
    if {$command ne ""} { append s "Command: `$command`.\n" }
    append s "Netlist: `[rel [dict get $r netlist]]` (Magic's extraction with parasitic capacitance). [dict get $r corner].\n"
    append s "Definition: [dict get $r definition].\n\n"
    append s "| C($t) (fF) | C($k) (fF) | mismatch (%) | target (%) | target |\n|---|---|---|---|---|\n"
    append s [format "| %s | %s | %.2f | <= %g | %s |\n\n" [lindex $fF 0] [lindex $fF 1] [expr {100 * $m}] [expr {100 * $max}] $meets]
    append s "Target: [dict get $r mismatch_max_source] (config/targets.tcl, scl_output_cap_mismatch_max).\n"
    append s [format "Bench: flow/sim/output_caps.tcl, ngspice AC analysis at %g GHz on the netlist's %d capacitors alone (devices and resistors left out), 1 V AC on the output, every other net held at 0 V; C = Im(I)/(2 pi f).\n" \
        [expr {[dict get $r frequency_Hz] / 1e9}] [dict get $r capacitors]]
    append s [format "Check: flow/sim/check_output_caps.tcl summed the netlist's capacitor values on each output net with its own reader (no ngspice): C(%s) %.3f fF, C(%s) %.3f fF, mismatch %.2f %%; the bench agreed within %g %% (deviations %.3f %% and %.3f %%)." \
        $t [expr {[dict get $c sum_F $t] * 1e15}] $k [expr {[dict get $c sum_F $k] * 1e15}] \
        [expr {100 * [dict get $c mismatch]}] [expr {100 * $tol}] \
        [expr {100 * [dict get $c deviation $t]}] [expr {100 * [dict get $c deviation $k]}]]
    if {[dict get $c order] eq "unresolvable"} {
        append s [format " C(%s) and C(%s) differ by less than %g %%, so the check cannot tell them apart if they were swapped." $t $k [expr {100 * $tol}]]
    }
    return "$s\n"
}

proc ::wsd::capsection::main {argv} {
    set opts [dict create command ""]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a ni {--results --check --command} || $i + 1 >= [llength $argv]} {
            puts stderr "usage: tclsh flow/sim/write_caps_section.tcl --results RESULTS.tcl --check CHECK.tcl \[--command TEXT\]"
            return 2
        }
        dict set opts [string range $a 2 end] [lindex $argv [incr i]]
    }
    foreach k {results check} {
        if {![dict exists $opts $k]} {
            puts stderr "write_caps_section: --$k is required"
            return 2
        }
    }
    if {[catch {section [dict get $opts results] [dict get $opts check] [dict get $opts command]} s]} {
        puts stderr "write_caps_section: FAIL: $s"
        return 1
    }
    puts -nonewline $s
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::wsd::capsection::main $::argv]
}
