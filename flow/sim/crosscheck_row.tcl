# Independent cross-check of a row cell's figures at one corner
# (whetstone-div specification, §3 and §8.3: each reported figure compared
# with a simulation of its own, tightly enough to catch a factor of 2, a
# swapped edge and another corner). Its own decks and measures
# (flow/sim/crosscheck_row_lib.tcl), never the row bench's code:
#   logic    each event of the results' arc_events re-simulated alone (the
#            input ramp of §3, the side inputs held as in the event, the
#            rated load), its 50 % delay and 20-80 % transition by ngspice
#            .meas; per arc the least and greatest against the results'
#   divider  clock to output at the check frequency from its own waveform;
#            the maximum toggle rate by its own reading of §3 (version 3):
#            the results' rate less rate_rel must pass, its failing step
#            plus rate_rel must fail
#   tie      the output's DC level (.op)
#   decap    the supply current (.op) and the capacitance at the results'
#            two frequencies (.ac, a 1 V AC source on the supply)
#
#   tclsh flow/sim/crosscheck_row.tcl --cell CELL --netlist NETLIST --subckt SUBCKT
#        --corner CORNER --results RESULTS.tcl --rundir DIR
#
# Prints PASS/FAIL/INFO lines and "crosscheck_row: CORNER: N checks, N
# failed"; writes DIR/crosscheck.tcl (status PASS only when something was
# checked and nothing failed). Exit 0 on PASS, 1 otherwise, 2 on bad
# arguments.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $here crosscheck_row_lib.tcl]
namespace import ::wsd::xc::run::*
set ::wsd::xc::run::script crosscheck_row

proc usage {msg} {
    puts stderr "crosscheck_row: $msg"
    puts stderr "usage: tclsh flow/sim/crosscheck_row.tcl --cell CELL --netlist NETLIST --subckt SUBCKT --corner CORNER --results RESULTS.tcl --rundir DIR"
    exit 2
}
set opts {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --cell - --netlist - --subckt - --corner - --results - --rundir {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {cell netlist subckt corner results rundir} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}
set cell [dict get $opts cell]
set corner [dict get $opts corner]
set subckt [dict get $opts subckt]
set dir [file normalize [dict get $opts rundir]]
file mkdir $dir
foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
set tol $::wsd::xrow::tolerances

# ---- inputs
if {[catch {
    set limits [::wsd::sim::load_limits]
    set c [::wsd::sim::corner_info $limits $corner]
    set vdd [dict get $c vdd]
    if {[::wsd::cell::kind $cell] ni {row_logic row_physical}} { error "$cell is not a row cell" }
    set rpath [dict get $opts results]
    set res [::wsd::sim::read_dict $rpath results {cell corner netlist bench verdict}]
    if {[dict get $res cell] ne $cell} { error "$rpath holds results of [dict get $res cell], not $cell" }
    if {[dict get $res corner] ne $corner} { error "$rpath holds results at [dict get $res corner], not $corner" }
    if {[dict get $res verdict] ne "pass"} { error "$rpath: the bench failed; nothing to check" }
    if {[file normalize [file join $::wsd::root [dict get $res netlist]]] ne [file normalize [dict get $opts netlist]]} {
        error "$rpath was made on [dict get $res netlist], not on [dict get $opts netlist]"
    }
    set ground ""
    foreach p [::wsd::cell::ports $cell] {
        if {[dict get [::wsd::cell::port_info $cell $p] use] eq "ground"} { set ground $p }
    }
    set f [open [dict get $opts netlist] r]; set text [read $f]; close $f
    write_file [file join $dir cell.spice] [::wsd::xrow::netlist $text $subckt $ground]
    write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/crosscheck_row.tcl]
    set outs {}
    set ins {}
    foreach p [::wsd::cell::ports $cell] {
        set info [::wsd::cell::port_info $cell $p]
        if {[dict get $info use] ne "signal"} continue
        if {[dict get $info direction] eq "output"} { lappend outs $p } else { lappend ins $p }
    }
    set load [expr {[llength $outs] ? [::wsd::cell::rated_load $cell] : ""}]
} msg]} { stop $dir $corner "inputs" $msg }
set bench [dict get $res bench]
puts "crosscheck_row: $cell $corner: $bench figures of [::wsd::sim::project_path $rpath]"
set summary [dict create cell $cell netlist [::wsd::sim::project_path [dict get $opts netlist]] \
    results [::wsd::sim::project_path $rpath] bench $bench tolerances $tol measured {}]

proc head {title} { return [::wsd::xrow::head $::cell $::subckt $::c $title] }
proc values {name names} {
    run_ngspice $::dir $::corner $name
    if {[catch {::wsd::sim::read_values [file join $::dir $name.out] $names} v]} { stop $::dir $::corner "read $name" $v }
    return $v
}
# One divider run NAME at F (clock edge EDGE 0-100 %, LOAD on each output,
# PERIODS periods): its deck, ngspice, its outputs' waveforms.
proc divider_run {name title f edge load periods} {
    set cols [lmap o $::outs {format v(%s) [string tolower $o]}]
    write_file [file join $::dir $name.sp] [::wsd::xrow::divider_deck [head $title] $::vdd $::clk $::outs $f \
        $edge $load $periods $name.txt]
    run_ngspice $::dir $::corner $name
    if {[catch {::wsd::xc::read_wrdata [file join $::dir $name.txt] $cols} w]} { stop $::dir $::corner "read $name" $w }
    return $w
}
proc compare {label measured reported rel abs} {
    lassign [::wsd::xrow::agree $measured $reported $rel $abs] ok detail
    report [expr {$ok ? "PASS" : "FAIL"}] "$label $::corner" $detail
}

switch -- $bench {
    logic {
        if {[catch {
            set events [dict get $res arc_events]
            set states [dict get $res states]
            set arcs [dict get $res arcs]
            set rins [dict get $res inputs]
        } msg]} { stop $dir $corner "results" $msg }
        if {![llength $events]} { stop $dir $corner "results" "no arc events to check" }
        set got [dict create]
        set k 0
        foreach e $events {
            incr k
            set st [lindex $states [dict get $e state]]
            set side {}
            foreach p $rins b $st { if {$p ne [dict get $e input]} { lappend side $p $b } }
            set name [format event_%02d $k]
            write_file [file join $dir $name.sp] [::wsd::xrow::logic_deck [head "event $k"] $vdd [dict get $e input] \
                [dict get $e in_edge] $side $outs [dict get $e output] [dict get $e out_edge] $load $name.out]
            set v [values $name {delay transition}]
            dict lappend got "[dict get $e input] [dict get $e output] [dict get $e out_edge]" [list [dict get $v delay] [dict get $v transition]]
        }
        if {[llength $arcs] != [dict size $got]} {
            report FAIL "arcs $corner" "the results state [llength $arcs] arcs, their events [dict size $got]"
        }
        foreach a $arcs {
            set key "[dict get $a input] [dict get $a output] [dict get $a out_edge]"
            if {![dict exists $got $key]} { report FAIL "arc $key $corner" "no event of it re-simulated"; continue }
            lassign [::wsd::xrow::span [lmap x [dict get $got $key] {lindex $x 0}]] dlo dhi
            lassign [::wsd::xrow::span [lmap x [dict get $got $key] {lindex $x 1}]] tlo thi
            set lab "[dict get $a input] -> [dict get $a output] [dict get $a out_edge]"
            compare "delay $lab least" $dlo [dict get $a delay_min_s] [dict get $tol delay_rel] [dict get $tol delay_abs_s]
            compare "delay $lab greatest" $dhi [dict get $a delay_max_s] [dict get $tol delay_rel] [dict get $tol delay_abs_s]
            compare "transition $lab least" $tlo [dict get $a transition_min_s] [dict get $tol delay_rel] [dict get $tol delay_abs_s]
            compare "transition $lab greatest" $thi [dict get $a transition_max_s] [dict get $tol delay_rel] [dict get $tol delay_abs_s]
            dict set summary measured $key [dict create delay_s [list $dlo $dhi] transition_s [list $tlo $thi]]
        }
    }
    divider {
        set dv $::wsd::xrow::divider
        set warm [dict get $dv warmup_periods]
        set n [dict get $dv count_periods]
        set clk [lindex $ins 0]
        if {[catch {
            set f0 [dict get $res check_Hz]
            set c2o [dict get $res clock_to_output]
            set fmax [dict get $res fmax_Hz]
            set ffail [dict get $res fmax_fail_Hz]
        } msg]} { stop $dir $corner "results" $msg }
        set T [expr {1.0 / $f0}]
        set cols [lmap o $outs {format v(%s) [string tolower $o]}]
        set w [divider_run check "clock to output" $f0 [expr {min([dict get $::wsd::xrow::event edge_2080_s] / 0.6, $T / 4.0)}] \
            $load [expr {$warm + $n + 1}]]
        foreach o $outs col $cols {
            set m [::wsd::xrow::clock_to_output [dict get $w time] [dict get $w $col] $vdd $f0 [expr {$warm * $T}] [expr {($warm + $n + 1) * $T}]]
            set r [lsearch -inline -index 1 $c2o $o]
            if {![llength $r]} { report FAIL "clock to $o $corner" "the results give none"; continue }
            foreach dir_ {rise fall} {
                if {[dict get $m ${dir_}_s] eq ""} { report FAIL "clock to $o $dir_ $corner" "this bench sees no $dir_ of $o"; continue }
                compare "clock to $o $dir_" [dict get $m ${dir_}_s] [dict get $r ${dir_}_s] [dict get $tol clock_rel] [dict get $tol clock_abs_s]
            }
            dict set summary measured clock_to_$o $m
        }
        # The toggle rate: its own reading of §3 on both sides of the bracket.
        set tg [dict get $limits row_toggle]
        set rr [dict get $tol rate_rel]
        foreach {point f want} [list below [expr {$fmax * (1 - $rr)}] 1 above [expr {$ffail * (1 + $rr)}] 0] {
            set w [divider_run toggle_$point "toggle rate, $point" $f [expr {[dict get $tg clock_edge_2080_period] / $f / 0.6}] \
                [dict get $tg load_F] [expr {$warm + $n + 2}]]
            set pass 1
            set why ""
            foreach col $cols {
                set r [::wsd::xrow::toggle_reading [dict get $w time] [dict get $w $col] $vdd $f $warm $n \
                    [dict get $tg crossing_vdd] [dict get $tg high_vdd] [dict get $tg low_vdd]]
                if {![dict get $r pass]} { set pass 0; set why [dict get $r why] }
            }
            report [expr {$pass == $want ? "PASS" : "FAIL"}] "toggle rate $point $corner" [format "%s at %.4f GHz (the results' %s %s %g %%)%s, must %s" \
                [expr {$pass ? "passes" : "fails"}] [expr {$f / 1e9}] [expr {$want ? "rate" : "failing step"}] \
                [expr {$want ? "less" : "plus"}] [expr {100 * $rr}] [expr {$why ne "" ? " ($why)" : ""}] [expr {$want ? "pass" : "fail"}]]
            dict set summary measured toggle_$point [dict create f_Hz $f pass $pass]
        }
        if {$ffail - $fmax > $rr * $fmax} {
            report FAIL "toggle bracket $corner" "the results' bracket [expr {$fmax / 1e9}] .. [expr {$ffail / 1e9}] GHz is wider than [expr {100 * $rr}] % of the rate"
        }
    }
    tie {
        set o [lindex $outs 0]
        set s [head "DC level"]
        append s ".control\nop\necho \"level \$&v([string tolower $o])\" > tie.out\nquit\n.endc\n.end\n"
        write_file [file join $dir tie.sp] $s
        set v [values tie level]
        if {![dict exists $res level_V]} { stop $dir $corner "results" "no level_V" }
        compare "level of $o" [dict get $v level] [dict get $res level_V] 0.0 [dict get $tol level_abs_V]
        dict set summary measured level_V [dict get $v level]
    }
    decap {
        foreach k {supply_current_A capacitance_F ac_Hz capacitance_hf_F ac_hf_Hz} {
            if {![dict exists $res $k]} { stop $dir $corner "results" "no $k" }
        }
        set s [head "supply current and capacitance"]
        regsub {VSUP vdd 0 (\S+)\n} $s "VSUP vdd 0 DC \\1 AC 1\n" s
        append s ".control\nop\necho \"current \$&i(vsup)\" > decap.out\n"
        foreach {k fk} {cap ac_Hz cap_hf ac_hf_Hz} {
            set fr [dict get $res $fk]
            append s [format "ac lin 1 %.9g %.9g\n" $fr $fr]
            append s [format "let %s = abs(imag(i(vsup))) / (2 * 3.141592653589793 * %.9g)\n" $k $fr]
            append s "echo \"$k \$&$k\" >> decap.out\n"
        }
        append s "quit\n.endc\n.end\n"
        write_file [file join $dir decap.sp] $s
        set v [values decap {current cap cap_hf}]
        compare "supply current" [expr {abs([dict get $v current])}] [expr {abs([dict get $res supply_current_A])}] \
            [dict get $tol current_rel] [dict get $tol current_abs_A]
        compare "capacitance at [dict get $res ac_Hz] Hz" [dict get $v cap] [dict get $res capacitance_F] [dict get $tol cap_rel] 0.0
        compare "capacitance at [dict get $res ac_hf_Hz] Hz" [dict get $v cap_hf] [dict get $res capacitance_hf_F] [dict get $tol cap_rel] 0.0
        dict set summary measured [dict create supply_current_A [dict get $v current] capacitance_F [dict get $v cap] capacitance_hf_F [dict get $v cap_hf]]
    }
    default { stop $dir $corner "results" "unknown bench '$bench'" }
}
finish $dir $corner $summary
