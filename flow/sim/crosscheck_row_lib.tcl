# Pieces of the independent cross-check of the row cells' figures
# (flow/sim/crosscheck_row.tcl; whetstone-div specification, §3 and §8.3:
# each reported figure compared with a simulation of its own). Written
# apart from flow/sim/row_bench.tcl and row_lib.tcl on purpose: it shares
# only the cell's description (ports and their use, rated load), the limits
# and corners, the results reader and the run folder's .spiceinit of
# scl_lib.tcl, and the cross-check runner and waveform reader of
# crosscheck_scl_lib.tcl; never the row bench's netlist conversion, decks,
# stimulus, measures or picks. Each figure here comes from ngspice .meas
# lines or its own reading of a waveform, one event per deck.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join [file dirname [file normalize [info script]]] crosscheck_scl_lib.tcl]

namespace eval ::wsd::xrow {
    # Tolerances, relative to this bench's own value. Delays and
    # transitions: the two benches see the same netlist, input ramp and load
    # and agree to about 0.1 ps; 2 % (0.4 to 2.7 ps on these cells) with a
    # 0.5 ps floor still tells rise from fall on every arc whose two edges
    # differ by more than twice that (the 4-finger inverter: 20.3 / 18.8
    # ps), and a
    # factor of 2 or another corner by far. Clock to output: 2 % and 1 ps.
    # Tie level: 1 mV. Decap capacitance 2 %, its supply current 5 % with a
    # 1 pA floor. Toggle rate: the bench's rate less tol_rel must pass this
    # bench's own reading of §3, its failing step plus tol_rel must fail.
    variable tolerances [dict create delay_rel 0.02 delay_abs_s 0.5e-12 clock_rel 0.02 clock_abs_s 1e-12 \
        level_abs_V 1e-3 cap_rel 0.02 current_rel 0.05 current_abs_A 1e-12 rate_rel 0.01]
    # Logic events: the input held at its start level for hold_s, then one
    # linear ramp of the first input transition of §3 (18.6 ps 20-80 %, so
    # 31 ps 0-100 %), the run stops at stop_s; largest step max_step_s.
    variable event [dict create edge_2080_s 18.6e-12 hold_s 300e-12 stop_s 1.2e-9 max_step_s 0.5e-12]
    # Divider: periods run before the counted ones and counted periods.
    variable divider [dict create warmup_periods 16 count_periods 16 steps_per_period 200]
}

proc ::wsd::xrow::fail {msg} { return -code error -errorcode {WSD XROW} $msg }

# The netlist for ngspice: TEXT (Magic's extraction, X devices of the kit's
# subcircuits) with Magic's substrate node `sub` on the ground port GROUND
# (the frame's taps tie the substrate there in silicon) and its floating-node
# remarks dropped. Fails without a .subckt SUBCKT.
proc ::wsd::xrow::netlist {text subckt ground} {
    set found 0
    set out {}
    foreach line [split $text \n] {
        # Magic marks a capacitor to a floating node with a trailing
        # " $ **FLOATING" or " **FLOATING", which ngspice does not read.
        if {[string index [string trim $line] 0] ne "*"} {
            regsub {\s+\$.*$} $line "" line
            regsub {\s+\*\*FLOATING\s*$} $line "" line
        }
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $subckt} { set found 1 }
        if {[string index [string trim $line] 0] ne "*" && [lsearch -exact $tok sub] >= 0} {
            set line [join [lmap t $tok {expr {$t eq "sub" ? $ground : $t}}] " "]
        }
        lappend out $line
    }
    if {!$found} { fail "no .subckt $subckt in the netlist" }
    return [join $out \n]
}

# The deck's head: the corner's model sections and temperature, the
# netlist, the supply on node vdd and the cell on nodes named after its
# ports (power vdd, ground 0, signals in lower case).
proc ::wsd::xrow::head {cell subckt c title} {
    set s "* $cell cross-check: $title (flow/sim/crosscheck_row.tcl)\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n.lib cornerRES.lib [dict get $c res]\n.temp [dict get $c temp]\n"
    append s ".include cell.spice\nVSUP vdd 0 [dict get $c vdd]\n"
    set nets {}
    foreach p [::wsd::cell::ports $cell] {
        switch -- [dict get [::wsd::cell::port_info $cell $p] use] {
            power { lappend nets vdd }
            ground { lappend nets 0 }
            default { lappend nets [string tolower $p] }
        }
    }
    append s "XCELL [join $nets] $subckt\n"
    return $s
}

# One logic event deck: input IN ramping EDGE (rise|fall) after hold_s, the
# others held at SIDE ({port bit}), LOAD on every output OUTS; measures the
# 50 % delay to output OUT's edge OUT_EDGE and its 20-80 % transition into
# FILE as "delay V" and "transition V".
proc ::wsd::xrow::logic_deck {head vdd in edge side outs out out_edge load file} {
    variable event
    set e [expr {[dict get $event edge_2080_s] / 0.6}]
    set t0 [dict get $event hold_s]
    set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$vdd - $v0}]
    set s $head
    append s [format "VIN %s 0 PWL(0 %.6g %.9e %.6g %.9e %.6g)\n" [string tolower $in] $v0 $t0 $v0 [expr {$t0 + $e}] $v1]
    foreach {p b} $side { append s [format "VS_%s %s 0 %.6g\n" [string tolower $p] [string tolower $p] [expr {$b ? $vdd : 0.0}]] }
    foreach o $outs { append s "CLOAD_[string tolower $o] [string tolower $o] 0 $load\n" }
    set o [string tolower $out]
    set IE [string toupper $edge]
    set OE [string toupper $out_edge]
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set mid [expr {0.5 * $vdd}]
    append s ".control\n"
    append s [format "tran %.6e %.6e 0 %.6e\n" [dict get $event max_step_s] [dict get $event stop_s] [dict get $event max_step_s]]
    append s [format "meas tran xdelay TRIG v(%s) VAL=%.6g %s=1 TARG v(%s) VAL=%.6g %s=1\n" [string tolower $in] $mid $IE $o $mid $OE]
    if {$out_edge eq "rise"} {
        append s [format "meas tran xtrans TRIG v(%s) VAL=%.6g RISE=1 TARG v(%s) VAL=%.6g RISE=1\n" $o $lo $o $hi]
    } else {
        append s [format "meas tran xtrans TRIG v(%s) VAL=%.6g FALL=1 TARG v(%s) VAL=%.6g FALL=1\n" $o $hi $o $lo]
    }
    append s "echo \"delay \$&xdelay\" > $file\necho \"transition \$&xtrans\" >> $file\nquit\n.endc\n.end\n"
    return $s
}

# MEASURED against REPORTED: within the larger of REL of the measured
# value and ABS. {ok 0|1 detail}.
proc ::wsd::xrow::agree {measured reported rel abs} {
    foreach x [list $measured $reported] {
        if {![::wsd::sim::is_number $x]} { return [list 0 "'$x' is not a number"] }
    }
    set tol [expr {max($rel * abs($measured), $abs)}]
    set d [expr {abs($reported - $measured)}]
    return [list [expr {$d <= $tol}] [format "this bench %.6g, results %.6g, off by %.3g (tolerance %.3g)" $measured $reported $d $tol]]
}

# Least and greatest of VALUES: {min max}.
proc ::wsd::xrow::span {values} {
    if {![llength $values]} { fail "no values" }
    set lo [lindex $values 0]
    set hi $lo
    foreach v $values {
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}

# The §3 (version 3) toggle reading of one output waveform (TS, VS) of a
# clock at F rising at (m + 1/2) T, periods FIRST .. FIRST + COUNT - 1
# (each from a rising clock edge to the next): pass when every period
# holds exactly one crossing of CROSS * VDD and, after it, the output gets
# to HIGH * VDD (a rise) or LOW * VDD (a fall) before the period ends. This
# bench's own reading, apart from row_lib's. {pass 0|1 why W}.
proc ::wsd::xrow::toggle_reading {ts vs vdd f first count cross high low} {
    set T [expr {1.0 / $f}]
    set mid [expr {$cross * $vdd}]
    set n [llength $ts]
    set i 0
    for {set m $first} {$m < $first + $count} {incr m} {
        set a [expr {($m + 0.5) * $T}]
        set b [expr {($m + 1.5) * $T}]
        while {$i < $n && [lindex $ts $i] < $a} { incr i }
        if {$i == 0 || $i >= $n} { return [dict create pass 0 why "period $m lies outside the waveform"] }
        set crossings {}
        set reach {}
        set prev [::wsd::xc::value_at $ts $vs $a]
        set j $i
        while {$j < $n && [lindex $ts $j] < $b} {
            set v [lindex $vs $j]
            if {($prev > $mid) != ($v > $mid)} { lappend crossings [expr {$v > $mid ? "rise" : "fall"}] }
            if {[llength $crossings] == 1} { lappend reach $v }
            set prev $v
            incr j
        }
        set end [::wsd::xc::value_at $ts $vs $b]
        if {($prev > $mid) != ($end > $mid)} { lappend crossings [expr {$end > $mid ? "rise" : "fall"}] }
        lappend reach $end
        if {[llength $crossings] != 1} {
            return [dict create pass 0 why "period $m: [llength $crossings] crossings"]
        }
        lassign [span $reach] lo hi
        if {[lindex $crossings 0] eq "rise" ? $hi < $high * $vdd : $lo > $low * $vdd} {
            return [dict create pass 0 why [format "period %d: the output does not get to %s of VDD after its %s" $m \
                [expr {[lindex $crossings 0] eq "rise" ? $high : $low}] [lindex $crossings 0]]]
        }
    }
    return [dict create pass 1 why ""]
}

# Clock-to-output of one output waveform: for each crossing of VDD/2 in
# FROM .. TO, the time since the latest rising clock 50 % point ((m + 1/2)
# T); the means per direction. {rise_s R fall_s F} ("" where none).
proc ::wsd::xrow::clock_to_output {ts vs vdd f from to} {
    set T [expr {1.0 / $f}]
    set mid [expr {0.5 * $vdd}]
    set sum [dict create rise 0.0 fall 0.0]
    set n [dict create rise 0 fall 0]
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set a [lindex $vs [expr {$i - 1}]]
        set b [lindex $vs $i]
        if {($a > $mid) == ($b > $mid)} continue
        set t0 [lindex $ts [expr {$i - 1}]]
        set t [expr {$t0 + ($mid - $a) * ([lindex $ts $i] - $t0) / double($b - $a)}]
        if {$t < $from || $t > $to} continue
        set edge [expr {(floor($t / $T - 0.5) + 0.5) * $T}]
        set dir [expr {$b > $mid ? "rise" : "fall"}]
        dict set sum $dir [expr {[dict get $sum $dir] + $t - $edge}]
        dict incr n $dir
    }
    set out {}
    foreach dir {rise fall} {
        dict set out ${dir}_s [expr {[dict get $n $dir] ? [dict get $sum $dir] / [dict get $n $dir] : ""}]
    }
    return $out
}

# A divider deck: a full-swing clock at F (0-100 % edges EDGE_S, rising at
# (m + 1/2) T), LOAD on every output, PERIODS periods; the outputs written
# as a waveform to FILE.
proc ::wsd::xrow::divider_deck {head vdd clk outs f edge_s load periods file} {
    variable divider
    set T [expr {1.0 / $f}]
    set s $head
    append s [format "VCLK %s 0 PULSE(0 %.6g %.9e %.9e %.9e %.9e %.9e)\n" [string tolower $clk] $vdd \
        [expr {0.5 * $T - 0.5 * $edge_s}] $edge_s $edge_s [expr {0.5 * $T - $edge_s}] $T]
    foreach o $outs { append s "CLOAD_[string tolower $o] [string tolower $o] 0 $load\n" }
    set step [expr {$T / [dict get $divider steps_per_period]}]
    append s ".control\n"
    append s [format "tran %.6e %.9e 0 %.6e\n" $step [expr {$periods * $T}] $step]
    append s "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append s "wrdata $file [join [lmap o $outs {format v(%s) [string tolower $o]}]]\nquit\n.endc\n.end\n"
    return $s
}
