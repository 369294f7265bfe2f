# The parasitics gate of a bench netlist (whetstone-div specification,
# §8.3: the benches simulate the extraction with parasitics). The netlist
# the benches and their cross-checks read is held against an independent
# extraction of the same layout (flow/magic/reference_pex.tcl, every
# capacitor): a bench netlist that lost its capacitance, all of it or the
# small capacitors under some threshold, would otherwise pass both the
# benches and their cross-checks, which read the same netlist.
#
#   tclsh flow/sim/compare_parasitics.tcl BENCH.spice REFERENCE.spice
#
# Per net, the total capacitance of the capacitors on it (each capacitor
# counts on both its nets); per netlist, its capacitor count and total.
# PASS when the bench netlist holds capacitors, every net with capacitance
# (a total other than 0) in either netlist is in both (by name: one Magic
# names one layout's nets alike, the ports and the internal nets) with
# totals within the tolerance, and the netlist totals agree within it
# too. The tolerance,
# 1 % or 0.001 fF whichever is larger: two Magic runs on one layout give
# the same capacitors, but ext2spice prints each rounded (0.01563f), so
# sums may differ in their last digits; a dropped capacitor moves a net
# far more.
#
# A small reader of its own, not netgen: the gate needs only each C line's
# two nets and its value, netgen compares devices and topology and neither
# sums nor reports parasitic capacitance; nor the benches' reader
# (flow/sim/scl_lib.tcl), so a fault there cannot reach the gate.
# Exit 0 with one "compare_parasitics: PASS: ..." line; 1 with one FAIL
# line per net (and total) off, or naming what keeps the check from
# running (a missing or unreadable file, an unparsable C line, a reference
# without a capacitor); 2 on bad arguments.

namespace eval ::wsd::parasitics {
    # Allowed difference of two totals, in fF.
    variable rel_tol 0.01
    variable abs_tol_fF 0.001
    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE capacitance in fF: a number with an optional exponent, an
# optional scale (Magic writes f, a or p) and an optional unit F ("2.5fF").
# Errors on anything else.
proc ::wsd::parasitics::femtofarads {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return -code error "value '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    set unit $suffix
    foreach s {meg t g k m u n p f a} {
        if {[string match $s* $suffix]} {
            set scale [dict get $scales $s]
            set unit [string range $suffix [string length $s] end]
            break
        }
    }
    if {$unit ni {"" f}} { return -code error "value '$text' has an unknown unit" }
    return [expr {$number * $scale / 1e-15}]
}

# The capacitors of a SPICE netlist's text: a dict of count, total_fF and
# nets (net -> total fF). Comment lines, inline comments ($ ...) and
# Magic's "**FLOATING" mark are dropped, continuation lines joined. A C
# line other than "Cname net net value" is an error naming its line.
proc ::wsd::parasitics::capacitors {text} {
    set lines {}
    set n 0
    foreach raw [split [string map [list \r ""] $text] \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s\$.*$} $line "" line
        regsub {\s\*\*FLOATING$} $line "" line
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $n $line]
    }
    set count 0
    set total 0.0
    set nets [dict create]
    foreach numbered $lines {
        lassign $numbered n line
        if {![string match -nocase c* $line]} continue
        set tok [regexp -all -inline {\S+} $line]
        if {[llength $tok] != 4} {
            return -code error "line $n: unparsable capacitor '$line' (not 'Cname net net value')"
        }
        lassign $tok name a b value
        if {[catch {femtofarads $value} c]} { return -code error "line $n: unparsable capacitor '$line': $c" }
        incr count
        set total [expr {$total + $c}]
        foreach net [list $a $b] {
            set sum [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
            dict set nets $net [expr {$sum + $c}]
        }
    }
    return [dict create count $count total_fF $total nets $nets]
}

proc ::wsd::parasitics::read_netlist {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$what netlist missing or unreadable: $path"
    }
    if {[catch {set f [open $path r]; set text [read $f]; close $f} msg]} {
        return -code error "$what netlist unreadable: $path: $msg"
    }
    if {[catch {capacitors $text} r]} { return -code error "$what netlist $path: $r" }
    return $r
}

proc ::wsd::parasitics::allowed {reference_fF} {
    variable rel_tol
    variable abs_tol_fF
    return [expr {max($rel_tol * abs($reference_fF), $abs_tol_fF)}]
}

proc ::wsd::parasitics::fF {x} { return "[format %.5f $x] fF" }

# The verdict on two read netlists: a list of FAIL lines, empty when they
# agree.
proc ::wsd::parasitics::faults {bench reference} {
    set out {}
    if {[dict get $bench count] == 0} {
        lappend out "the bench netlist holds no capacitor (the reference holds [dict get $reference count], [fF [dict get $reference total_fF]]): its parasitic capacitance is missing"
    }
    set bnets [dict get $bench nets]
    set rnets [dict get $reference nets]
    foreach net [lsort -dictionary [lsort -unique [concat [dict keys $rnets] [dict keys $bnets]]]] {
        set r [expr {[dict exists $rnets $net] ? [dict get $rnets $net] : ""}]
        set b [expr {[dict exists $bnets $net] ? [dict get $bnets $net] : ""}]
        # A net whose capacitors are all 0 has no capacitance to lose.
        if {$r eq "" && $b == 0 || $b eq "" && $r == 0} continue
        if {$r eq ""} {
            lappend out "net $net: bench [fF $b], reference absent (a net the reference extraction has no capacitance on)"
        } elseif {$b eq ""} {
            lappend out "net $net: bench absent, reference [fF $r] (its capacitance is missing)"
        } elseif {abs($b - $r) > [allowed $r]} {
            lappend out "net $net: bench [fF $b], reference [fF $r] (allowed [fF [allowed $r]])"
        }
    }
    set b [dict get $bench total_fF]
    set r [dict get $reference total_fF]
    if {abs($b - $r) > [allowed $r]} {
        lappend out "netlist total: bench [fF $b] in [dict get $bench count] capacitors, reference [fF $r] in [dict get $reference count] (allowed [fF [allowed $r]])"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/sim/compare_parasitics.tcl BENCH.spice REFERENCE.spice"
        exit 2
    }
    lassign $argv bench_path reference_path
    foreach {var path what} [list bench $bench_path bench reference $reference_path reference] {
        if {[catch {::wsd::parasitics::read_netlist $path $what} r]} {
            puts "compare_parasitics: FAIL: $r"
            exit 1
        }
        set $var $r
    }
    if {[dict get $reference count] == 0} {
        puts "compare_parasitics: FAIL: the reference netlist $reference_path holds no capacitor: nothing to compare against"
        exit 1
    }
    set faults [::wsd::parasitics::faults $bench $reference]
    if {[llength $faults]} {
        foreach x $faults { puts "compare_parasitics: FAIL: $bench_path: $x" }
        exit 1
    }
    puts [format "compare_parasitics: PASS: %s: %d capacitors, %s on %d nets; reference %s: %d capacitors, %s; every net and the total within %g %% or %g fF" \
        $bench_path [dict get $bench count] [::wsd::parasitics::fF [dict get $bench total_fF]] [dict size [dict get $bench nets]] \
        $reference_path [dict get $reference count] [::wsd::parasitics::fF [dict get $reference total_fF]] \
        [expr {100 * $::wsd::parasitics::rel_tol}] $::wsd::parasitics::abs_tol_fF]
    exit 0
}
