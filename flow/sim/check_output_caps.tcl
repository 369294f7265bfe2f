# Independent check of flow/sim/output_caps.tcl (issue 6: each new figure
# "compared with an independent bench of its own"): sums the extracted
# netlist's capacitor values on each output net directly, with its own
# reader and arithmetic (neither the bench's code nor ngspice), and
# compares them with the bench's results.
#
#   tclsh flow/sim/check_output_caps.tcl --cell CELL --netlist NETLIST --results RESULTS.tcl [--out CHECK.tcl]
#
# Same definition as the bench: the extracted capacitance of an output net
# is the total of the capacitors in the netlist with a terminal on that
# net (to ground and coupling to every other net, each counted in full);
# device junction and gate capacitance are the kit models' and not
# included; mismatch = max / min - 1 over the description's output pair.
#
# Checks: the results are of CELL, its output pair and NETLIST; each
# output's bench value within 0.5 % of the sum here (a factor of 2 fails);
# the outputs in their places: the results match the sums better straight
# than swapped, decidable only where the two sums differ by more than the
# 0.5 % (where they don't, an INFO line says a swap would not show, and it
# would move no figure by more than the tolerance); the bench's mismatch
# within the two values' tolerance of the one here (a min/max swap
# fails); the bench's gate verdict equal to this sum's against
# config/targets.tcl; the same count of capacitors.
# Prints one PASS, FAIL or INFO line per check and a closing count; writes
# CHECK.tcl (its own values and the verdict) when --out is given. Exit 0
# when all pass; 1 on any failure, a missing or unreadable file, an
# unparsed line or value; 2 on bad arguments. Tests: tests/caps.test.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $::wsd::root flow cell describe.tcl]

namespace eval ::wsd::capcheck {
    # Bench against sum, relative to the sum (issue 6's brief: within 0.5 %).
    variable tolerance 0.005
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc ::wsd::capcheck::fail {msg} { return -code error -errorcode {WSD CAPCHECK} $msg }

proc ::wsd::capcheck::finite {x} {
    if {![string is double -strict $x]} { return 0 }
    return [expr {$x == $x && abs($x) < 1e300}]
}

# A capacitor value: digits, an optional exponent, an optional scale
# (t g meg k m u n p f a) and an optional unit F. Anything else fails.
proc ::wsd::capcheck::value {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> num scale]} {
        fail "unparsed capacitor value '$text'"
    }
    set v [expr {double($num) * ($scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]])}]
    if {![finite $v] || $v < 0} { fail "capacitor value '$text' is not a number >= 0" }
    return $v
}

# Statements of a netlist text: {lineno tokens}, '+' lines joined to the
# one before, '*' lines and inline '$', ';' and ' *' comments dropped.
proc ::wsd::capcheck::statements {text} {
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trim [string map {\r ""} $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        foreach mark {{ $} ; { *} "\t\$" "\t*"} {
            set at [string first $mark $line]
            if {$at >= 0} { set line [string trim [string range $line 0 $at-1]] }
        }
        set tok [regexp -all -inline {\S+} $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { fail "line $n: '+' with no line before it" }
            set rest [regexp -all -inline {\S+} [string range $line 1 end]]
            lset out end 1 [concat [lindex $out end 1] $rest]
            continue
        }
        lappend out [list $n $tok]
    }
    return $out
}

# Sums over .subckt CELL of TEXT for each net of NETS (its ports):
# {sum {net F ...} count N}, count being every capacitor of the cell.
proc ::wsd::capcheck::sums {text cell nets} {
    set st [statements $text]
    set defined {}
    foreach s $st {
        set tok [lindex $s 1]
        if {[string equal -nocase [lindex $tok 0] .subckt]} { lappend defined [string tolower [lindex $tok 1]] }
    }
    set cellname [string tolower $cell]
    set lnets [string tolower $nets]
    set sum {}
    foreach net $lnets { dict set sum $net 0.0 }
    set hits {}
    set count 0
    set inside 0
    set found 0
    foreach s $st {
        lassign $s n tok
        set head [string tolower [lindex $tok 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[string tolower [lindex $tok 1]] eq $cellname}]
            if {$inside} {
                incr found
                set pins [string tolower [lrange $tok 2 end]]
                foreach net $lnets {
                    if {$net ni $pins} { fail "line $n: .subckt $cell has no port [lindex $nets [lsearch $lnets $net]]" }
                }
            }
            continue
        }
        if {$head in {.ends .end}} { set inside 0; continue }
        if {!$inside} continue
        switch -- [string index $head 0] {
            c {
                if {[llength $tok] != 4} { fail "line $n: capacitor not 'Cname node node value': [join $tok]" }
                set a [string tolower [lindex $tok 1]]
                set b [string tolower [lindex $tok 2]]
                if {[catch {value [lindex $tok 3]} v]} { fail "line $n: $v" }
                incr count
                foreach net $lnets {
                    if {$a eq $net && $b eq $net} { fail "line $n: capacitor with both terminals on $net" }
                    if {$a eq $net || $b eq $net} {
                        dict set sum $net [expr {[dict get $sum $net] + $v}]
                        dict incr hits $net
                    }
                }
            }
            x {
                set model [string tolower [lindex [lsearch -all -inline -not [lrange $tok 1 end] *=*] end]]
                if {$model in $defined} { fail "line $n: call of subcircuit $model: the sums need a flat netlist" }
            }
        }
    }
    if {$found == 0} { fail "no .subckt $cell in the netlist" }
    if {$found > 1} { fail ".subckt $cell defined $found times" }
    foreach net $lnets port $nets {
        if {![dict exists $hits $net]} { fail "no capacitor has a terminal on the output $port" }
    }
    # Keyed by the description's port names.
    set out {}
    foreach net $lnets port $nets { dict set out $port [dict get $sum $net] }
    return [dict create sum $out count $count]
}

# Mismatch of two values, the greater over the lesser, less one.
proc ::wsd::capcheck::mismatch {a b} {
    if {!($a > 0 && $b > 0)} { fail "capacitances $a and $b are not both positive" }
    if {$a > $b} { return [expr {$a / $b - 1.0}] }
    return [expr {$b / $a - 1.0}]
}

# A swap of the two outputs shows only where their values differ by more
# than the tolerance of the lesser.
proc ::wsd::capcheck::swap_resolvable {a b} {
    variable tolerance
    set lo [expr {$a < $b ? $a : $b}]
    return [expr {abs($a - $b) > $tolerance * $lo}]
}

# The results file as data (never sourced).
proc ::wsd::capcheck::read_results {path} {
    if {![file readable $path]} { fail "results file missing or unreadable: $path" }
    set f [open $path r]; set text [read $f]; close $f
    if {[catch {dict size $text}]} { fail "$path: not a Tcl dict (garbled)" }
    foreach k {cell netlist outputs cap_F mismatch mismatch_max gate capacitors} {
        if {![dict exists $text $k]} { fail "$path: missing key '$k'" }
    }
    if {[catch {dict size [dict get $text cap_F]}]} { fail "$path: cap_F is not a dict" }
    foreach k {mismatch mismatch_max} {
        if {![finite [dict get $text $k]]} { fail "$path: $k '[dict get $text $k]' is not a number" }
    }
    return $text
}

proc ::wsd::capcheck::target {} {
    set path [file join $::wsd::root config targets.tcl]
    if {![file readable $path]} { fail "targets file missing: $path" }
    set i [interp create -safe]
    set rc [catch {
        interp eval $i {namespace eval ::wsd {}}
        set f [open $path r]; set text [read $f]; close $f
        interp eval $i $text
        interp eval $i {dict get $::wsd::targets scl_output_cap_mismatch_max}
    } v]
    interp delete $i
    if {$rc || ![finite $v]} { fail "$path: no scl_output_cap_mismatch_max ($v)" }
    return $v
}

namespace eval ::wsd::capcheck {
    variable lines {}
    variable failed 0
}
proc ::wsd::capcheck::report {status what detail} {
    variable lines
    variable failed
    if {$status eq "FAIL"} { incr failed }
    lappend lines [list $status $what $detail]
    puts "$status $what: $detail"
}

proc ::wsd::capcheck::usage {msg} {
    puts stderr "check_output_caps: $msg"
    puts stderr "usage: tclsh flow/sim/check_output_caps.tcl --cell CELL --netlist NETLIST --results RESULTS.tcl \[--out CHECK.tcl\]"
    return 2
}

proc ::wsd::capcheck::main {argv} {
    variable lines
    variable failed
    set opts {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a ni {--cell --netlist --results --out}} { return [usage "unknown argument '$a'"] }
        if {$i + 1 >= [llength $argv]} { return [usage "$a needs a value"] }
        dict set opts [string range $a 2 end] [lindex $argv [incr i]]
    }
    foreach k {cell netlist results} {
        if {![dict exists $opts $k]} { return [usage "--$k is required"] }
    }
    set lines {}
    set failed 0
    set own {}
    if {[catch {compare $opts} own]} {
        report FAIL "check" $own
        set own {}
    }
    set cell [dict get $opts cell]
    set n [llength [lsearch -all -index 0 $lines PASS]]
    incr n $failed
    puts "check_output_caps: $cell: $n checks, $failed failed"
    if {[dict exists $opts out]} {
        set f [open [dict get $opts out] w]
        puts $f [list cell $cell]
        puts $f [list netlist [file normalize [dict get $opts netlist]]]
        puts $f [list results [file normalize [dict get $opts results]]]
        puts $f [list tolerance $::wsd::capcheck::tolerance]
        dict for {k v} $own { puts $f [list $k $v] }
        puts $f [list lines $lines]
        puts $f [list verdict [expr {$failed ? "FAIL" : "PASS"}]]
        close $f
    }
    return [expr {$failed ? 1 : 0}]
}

# Every check; returns the values the check file keeps.
proc ::wsd::capcheck::compare {opts} {
    variable tolerance
    set cell [dict get $opts cell]
    set netlist [file normalize [dict get $opts netlist]]
    set pairs [::wsd::cell::pairs $cell output]
    if {[llength $pairs] != 1} { fail "$cell has [llength $pairs] output pairs, the check takes one" }
    set pair [lrange [lindex $pairs 0] 0 1]
    lassign $pair t k
    if {![file readable $netlist]} { fail "netlist missing or unreadable: $netlist" }
    set f [open $netlist r]; set text [read $f]; close $f
    if {[catch {sums $text $cell $pair} s]} { fail "netlist $netlist: $s" }
    set sum [dict get $s sum]
    set r [read_results [dict get $opts results]]
    set own [dict create outputs $pair sum_F $sum capacitors [dict get $s count]]

    set same [expr {[dict get $r cell] eq $cell && [dict get $r outputs] eq $pair
        && [file normalize [dict get $r netlist]] eq $netlist}]
    report [expr {$same ? "PASS" : "FAIL"}] "subject" [expr {$same ? "results of $cell, outputs $pair, this netlist"
        : "results of [dict get $r cell], outputs [dict get $r outputs], netlist [dict get $r netlist]; expected $cell, $pair, $netlist"}]
    if {!$same} { return $own }
    set bench {}
    foreach p $pair {
        if {![dict exists $r cap_F $p] || ![finite [dict get $r cap_F $p]]} { fail "results: no number for C($p)" }
        dict set bench $p [dict get $r cap_F $p]
    }
    dict set own bench_F $bench

    set dev {}
    foreach p $pair {
        set m [dict get $sum $p]
        set b [dict get $bench $p]
        set d [expr {abs($b - $m) / $m}]
        dict set dev $p [format %.3g $d]
        report [expr {$d <= $tolerance ? "PASS" : "FAIL"}] "C($p)" \
            [format "bench %.6g F, sum of the netlist's capacitors %.6g F, deviation %.3f %% (tolerance %g %%)" \
                $b $m [expr {100 * $d}] [expr {100 * $tolerance}]]
    }
    dict set own deviation $dev

    set st [dict get $sum $t]; set sk [dict get $sum $k]
    set bt [dict get $bench $t]; set bk [dict get $bench $k]
    if {[swap_resolvable $st $sk]} {
        dict set own order resolvable
        set straight [expr {abs($bt - $st) + abs($bk - $sk)}]
        set swapped [expr {abs($bt - $sk) + abs($bk - $st)}]
        report [expr {$swapped < $straight ? "FAIL" : "PASS"}] "order" \
            [expr {$swapped < $straight ? "the results' C($t) and C($k) match the sums swapped" : "C($t) and C($k) in their places"}]
    } else {
        dict set own order unresolvable
        report INFO "order" [format "C(%s) and C(%s) differ by less than %g %%: a swap of the two would not show here (nor move either figure by more than that)" \
            $t $k [expr {100 * $tolerance}]]
    }

    set m [mismatch $st $sk]
    set mb [dict get $r mismatch]
    dict set own mismatch [format %.9g $m]
    set ok [expr {abs((1.0 + $mb) - (1.0 + $m)) <= 2 * $tolerance * (1.0 + $m)}]
    report [expr {$ok ? "PASS" : "FAIL"}] "mismatch" \
        [format "bench %.4f %%, from the sums %.4f %% (max / min - 1; agreement within twice %g %% of the ratio)" \
            [expr {100 * $mb}] [expr {100 * $m}] [expr {100 * $tolerance}]]

    set max [target]
    set gate [expr {$m <= $max ? "PASS" : "FAIL"}]
    dict set own mismatch_max $max
    dict set own gate $gate
    set ok [expr {[dict get $r gate] eq $gate && [dict get $r mismatch_max] == $max}]
    report [expr {$ok ? "PASS" : "FAIL"}] "gate" \
        [format "bench says %s against %s, the sums give %s against %g (config/targets.tcl)" \
            [dict get $r gate] [dict get $r mismatch_max] $gate $max]

    set ok [expr {[dict get $r capacitors] == [dict get $s count]}]
    report [expr {$ok ? "PASS" : "FAIL"}] "capacitors" \
        "bench read [dict get $r capacitors], this reader [dict get $s count]"
    return $own
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::wsd::capcheck::main $::argv]
}
