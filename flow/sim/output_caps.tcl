# Extracted capacitance of an SCL cell's output pair and its mismatch
# (issue 6: the outputs drawn as mirror images, "their extracted
# capacitances within 3 % of each other"), measured by an ngspice AC bench
# on the capacitor network of Magic's extraction with parasitics.
#
#   tclsh flow/sim/output_caps.tcl --cell CELL --netlist NETLIST --rundir DIR [--params P]
#
# Definition. The extracted capacitance of an output net is the total of
# the capacitors of the extracted netlist with a terminal on that net: to
# ground and coupling to every other net, each counted in full. Device
# junction and gate capacitance are the kit models' and not included.
# Mismatch = max(C_true, C_complement) / min(C_true, C_complement) - 1 over
# the cell's output pair (`pair ... output` of cells/<cell>/cell.tcl),
# gated against scl_output_cap_mismatch_max of config/targets.tcl.
#
# Bench. The netlist's C elements alone (devices and resistors left out),
# every net on a node of its own held by a 0 V source (AC ground); the
# measured output driven by 1 V AC at f. Its source carries the current of
# every capacitor on the output, the other side held, so the total is
# C = Im(I)/(2 pi f), each coupling capacitor counted in full; one deck per
# output. No corner: Magic's extraction is one netlist with one set of
# capacitances, whatever the corner of config/limits.tcl.
#
# Writes DIR/capnet.spice (the network, nets renamed n1, n2, ...),
# DIR/.spiceinit, DIR/ac_<net>.sp, .log and .out for each output, and
# DIR/results.tcl (one key per line; cap_F holds each output's value in F).
# Exit 0 when measured and the mismatch is within the target; 1 on any
# failure (a missing tool, file or value, an unhandled netlist line, a
# capacitor value it cannot read, a time-out) and, after writing
# results.tcl, on a mismatch past the target (a FAIL line); 2 on bad
# arguments. tests/caps.test holds its tests.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $::wsd::root flow sim scl_lib.tcl]

namespace eval ::wsd::caps {
    # Any frequency measures a capacitor-only network; 1 GHz keeps the
    # simulator's gmin (1e-12 S) far below the capacitive current.
    variable frequency_Hz 1e9
    # Re(I) / Im(I) above this means the network was not capacitors alone.
    variable real_part_max 1e-6
    variable definition {the extracted capacitance of an output net is the total of the capacitors in the extracted netlist with a terminal on that net (to ground and coupling to every other net, each counted in full); device junction and gate capacitance are the kit models' and not included}
    variable corner_note {Magic's extraction is one netlist with one set of capacitances: the figure has no corner dependence}
}

proc ::wsd::caps::fail {msg} { return -code error -errorcode {WSD CAPS} $msg }

# The design target (config/targets.tcl): {value source}.
proc ::wsd::caps::target {} {
    set path [file join $::wsd::root config targets.tcl]
    if {![file readable $path]} { fail "targets file missing: $path" }
    namespace eval ::wsd [list source $path]
    foreach k {scl_output_cap_mismatch_max scl_output_cap_mismatch_max_source} {
        if {![info exists ::wsd::targets] || ![dict exists $::wsd::targets $k]} { fail "$path does not set $k" }
    }
    set v [dict get $::wsd::targets scl_output_cap_mismatch_max]
    if {![::wsd::sim::is_number $v] || $v < 0} { fail "$path: scl_output_cap_mismatch_max '$v' is not a number >= 0" }
    return [list $v [dict get $::wsd::targets scl_output_cap_mismatch_max_source]]
}

# Mismatch of two capacitances: the greater over the lesser, less one.
proc ::wsd::caps::mismatch {a b} {
    foreach v [list $a $b] {
        if {![::wsd::sim::is_number $v] || $v <= 0} { fail "capacitance '$v' is not a positive number" }
    }
    return [expr {max($a, $b) / min($a, $b) - 1.0}]
}

# Gate verdict: within the target (at it included) passes.
proc ::wsd::caps::verdict {mismatch max} {
    return [expr {$mismatch <= $max ? "PASS" : "FAIL"}]
}

# A capacitor value: a SPICE number with a scale letter and an optional
# unit F; ::wsd::sim::spice_value alone would take any trailing letters
# ("1.5q" as 1.5 F).
proc ::wsd::caps::cap_value {text} {
    set re {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?(?:meg|[tgkmunpfa])?f?$}
    if {![regexp -nocase $re $text] || [catch {::wsd::sim::spice_value $text} v]} {
        fail "not a capacitor value: '$text'"
    }
    if {![::wsd::sim::is_number $v] || $v < 0} { fail "capacitor value '$text' is not a number >= 0" }
    return $v
}

# The C elements of .subckt CELL in TEXT (the bench's reading, through
# ::wsd::sim::logical_lines), as {name node1 node2 farad line}, nets in
# lower case (SPICE's are case-blind). The .subckt line must list PORTS.
# Devices and resistors are left out; anything else, an element outside
# the cell, a call of a subcircuit of the file (capacitors the flat
# reading would miss) or a capacitor it cannot read fails.
proc ::wsd::caps::capacitors {text cell ports} {
    set kit [dict keys $::wsd::sim::kit_devices]
    set in 0
    set seen 0
    set caps {}
    foreach l [::wsd::sim::logical_lines $text] {
        lassign $l n line
        set tok [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tok 0]]
        switch -- $head {
            .subckt {
                if {$in} { fail "line $n: .subckt inside .subckt $cell" }
                if {[string equal -nocase [lindex $tok 1] $cell]} {
                    if {$seen} { fail "line $n: .subckt $cell defined twice" }
                    if {[string tolower [lrange $tok 2 end]] ne [string tolower $ports]} {
                        fail "line $n: .subckt $cell ports are '[lrange $tok 2 end]', the description's '$ports'"
                    }
                    set in 1
                    set seen 1
                } else {
                    set in -1
                }
                continue
            }
            .ends { set in 0; continue }
            .end { break }
        }
        if {$in == -1} continue
        if {[string index $head 0] eq "."} { fail "line $n: unhandled control line: $line" }
        if {!$in} { fail "line $n: element outside .subckt $cell: $line" }
        switch -- [string index $head 0] {
            c {
                if {[llength $tok] != 4} { fail "line $n: a capacitor must be 'Cname node node value': $line" }
                lassign $tok name a b v
                if {[catch {cap_value $v} farad]} { fail "line $n: $farad: $line" }
                set a [string tolower $a]
                set b [string tolower $b]
                if {$a eq $b} { fail "line $n: capacitor with both terminals on $a: $line" }
                lappend caps [list $name $a $b $farad $n]
            }
            r - m { }
            x {
                set pos [lsearch -all -inline -not [lrange $tok 1 end] *=*]
                if {[string tolower [lindex $pos end]] in $kit} continue
                fail "line $n: call of a subcircuit: a flat extraction is needed: $line"
            }
            default { fail "line $n: unhandled element: $line" }
        }
    }
    if {!$seen} { fail "no .subckt $cell in the netlist" }
    if {$in} { fail "netlist ends inside .subckt $cell" }
    return $caps
}

# The network as SPICE: nets renamed n1, n2, ... (sorted; node 0 stays 0,
# SPICE's ground), one capacitor a line in F. Returns {text nodes} where
# nodes maps each net to its node.
proc ::wsd::caps::network {caps netlist} {
    set nets {}
    foreach c $caps {
        foreach net [lrange $c 1 2] { dict set nets $net 1 }
    }
    set nodes {}
    set i 0
    foreach net [lsort -dictionary [dict keys $nets]] {
        dict set nodes $net [expr {$net eq "0" ? "0" : "n[incr i]"}]
    }
    set s "* Capacitor network of $netlist: its C elements (devices and resistors left out),\n"
    append s "* written by flow/sim/output_caps.tcl. Nets:\n"
    dict for {net node} $nodes { append s "*   $node = $net\n" }
    set k 0
    foreach c $caps {
        lassign $c name a b farad line
        append s [format "C%d %s %s %.12g\n" [incr k] [dict get $nodes $a] [dict get $nodes $b] $farad]
    }
    return [list $s $nodes]
}

# The AC deck of output NET: every net held at 0 V, NET driven by 1 V AC.
proc ::wsd::caps::deck {cell net nodes out} {
    variable frequency_Hz
    set s "* $cell: extracted capacitance of output $net, 1 V AC on it, every other net AC-grounded\n"
    append s "* generated by flow/sim/output_caps.tcl; C = Im(I)/(2 pi f), I into the network\n"
    append s ".include capnet.spice\n"
    dict for {n node} $nodes {
        if {$node eq "0"} continue
        if {$n eq $net} {
            append s "VOUT $node 0 DC 0 AC 1\n"
        } else {
            append s "V$node $node 0 DC 0\n"
        }
    }
    set f [format %.12g $frequency_Hz]
    append s ".control\nset numdgt=12\nac lin 1 $f $f\n"
    # The source's current flows from + through it: into the network is -I.
    append s "let cap = -imag(i(vout)) / (2 * pi * $f)\n"
    append s "let cond = -real(i(vout))\n"
    append s "print cap > $out\nprint cond >> $out\nquit\n.endc\n.end\n"
    return $s
}

proc ::wsd::caps::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}


# "name = value" lines of print; each of NAMES once, a finite number.
proc ::wsd::caps::read_print {path names} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set vals {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> k v]} { fail "$path: unparsed line '$line'" }
        if {[dict exists $vals $k]} { fail "$path: '$k' printed twice" }
        dict set vals $k $v
    }
    foreach k $names {
        if {![dict exists $vals $k]} { fail "$path: '$k' missing" }
        if {![::wsd::sim::is_number [dict get $vals $k]]} { fail "$path: $k '[dict get $vals $k]' is not a number" }
    }
    return $vals
}

# Measures each output of PAIR in DIR; returns {net farad ...}.
proc ::wsd::caps::measure {cell pair caps nodes dir} {
    variable real_part_max
    variable frequency_Hz
    set out {}
    foreach port $pair {
        set net [string tolower $port]
        if {![dict exists $nodes $net]} { fail "no capacitor of the netlist has a terminal on the output $port" }
        set name ac_$net
        write_file [file join $dir $name.sp] [deck $cell $net $nodes $name.out]
        ::wsd::sim::run_ngspice $dir $name
        set v [read_print [file join $dir $name.out] {cap cond}]
        set c [dict get $v cap]
        if {$c <= 0} { fail "$port: measured capacitance [format %.6g $c] F is not positive" }
        if {abs([dict get $v cond]) > $real_part_max * 2 * acos(-1) * $frequency_Hz * $c} {
            fail "$port: the network's current has a real part ([dict get $v cond] A): not capacitors alone"
        }
        dict set out $port $c
    }
    return $out
}

proc ::wsd::caps::usage {msg} {
    puts stderr "output_caps: $msg"
    puts stderr "usage: tclsh flow/sim/output_caps.tcl --cell CELL --netlist NETLIST --rundir DIR \[--params 'KEY VALUE ...'\]"
    return 2
}

proc ::wsd::caps::main {argv} {
    set opts [dict create params {}]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a ni {--cell --netlist --rundir --params}} { return [usage "unknown argument '$a'"] }
        if {$i + 1 >= [llength $argv]} { return [usage "$a needs a value"] }
        dict set opts [string range $a 2 end] [lindex $argv [incr i]]
    }
    foreach k {cell netlist rundir} {
        if {![dict exists $opts $k]} { return [usage "--$k is required"] }
    }
    if {[catch {run $opts} msg]} {
        puts "output_caps: FAIL: $msg"
        return 1
    }
    return $msg
}

# Everything below reports a failure as an error, never as a value.
proc ::wsd::caps::run {opts} {
    variable frequency_Hz
    variable definition
    variable corner_note
    set cell [dict get $opts cell]
    set netlist [file normalize [dict get $opts netlist]]
    set dir [file normalize [dict get $opts rundir]]
    set params [::wsd::cell::params $cell [dict get $opts params]]
    set pair [::wsd::sim::output_pair $cell]
    lassign [target] max source
    file mkdir $dir
    # A failed run must not leave an older run's figures looking valid.
    # The check's file of an earlier run goes too (check_output_caps.tcl).
    foreach f [glob -nocomplain -directory $dir results.tcl check.tcl capnet.spice ac_*] { file delete -force $f }
    if {![file readable $netlist]} { fail "netlist missing or unreadable: $netlist" }
    set f [open $netlist r]; set text [read $f]; close $f
    if {[catch {capacitors $text $cell [::wsd::cell::ports $cell]} caps]} { fail "netlist $netlist: $caps" }
    lassign [network $caps $netlist] net_text nodes
    foreach port $pair {
        if {![dict exists $nodes [string tolower $port]]} {
            fail "netlist $netlist: no capacitor has a terminal on the output $port"
        }
    }
    ::wsd::sim::ngspice_on_path
    write_file [file join $dir capnet.spice] $net_text
    # ngspice reads .spiceinit from its folder (CI's HOME is empty); the
    # network needs no kit model, so only the one-thread setting.
    write_file [file join $dir .spiceinit] "* Written by flow/sim/output_caps.tcl for this run folder.\nset num_threads=1\n"
    set c [measure $cell $pair $caps $nodes $dir]
    lassign $pair t k
    set m [mismatch [dict get $c $t] [dict get $c $k]]
    set v [verdict $m $max]
    set results [dict create cell $cell params $params netlist $netlist outputs $pair \
        cap_F [dict map {p x} $c { format %.9g $x }] \
        mismatch [format %.9g $m] mismatch_max $max mismatch_max_source $source gate $v \
        capacitors [llength $caps] frequency_Hz $frequency_Hz \
        definition "$definition; mismatch = max(C_$t, C_$k) / min(C_$t, C_$k) - 1" \
        corner $corner_note]
    set f [open [file join $dir results.tcl] w]
    dict for {key val} $results { puts $f [list $key $val] }
    close $f
    puts [format "output_caps: %s: C(%s) %.4f fF, C(%s) %.4f fF (%d capacitors, AC at %g GHz), mismatch %.2f %%" \
        $cell $t [expr {[dict get $c $t] * 1e15}] $k [expr {[dict get $c $k] * 1e15}] [llength $caps] \
        [expr {$frequency_Hz / 1e9}] [expr {100 * $m}]]
    puts "output_caps: wrote [file join $dir results.tcl]"
    if {$v ne "PASS"} {
        puts [format "output_caps: FAIL: %s: output capacitance mismatch %.2f %% exceeds the target %g %% (config/targets.tcl scl_output_cap_mismatch_max)" \
            $cell [expr {100 * $m}] [expr {100 * $max}]]
        return 1
    }
    puts [format "output_caps: PASS: %s: output capacitance mismatch %.2f %% within the target %g %%" \
        $cell [expr {100 * $m}] [expr {100 * $max}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::wsd::caps::main $::argv]
}
