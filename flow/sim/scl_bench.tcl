# ngspice bench of an SCL cell at one corner (whetstone-div specification,
# §4 table figures and CML inputs, §8.3 extraction gate), from the cell's
# description (cells/<cell>/cell.tcl) and its stimulus (stimulus.tcl).
#
#   tclsh flow/sim/scl_bench.tcl --cell CELL --netlist NETLIST --corner CORNER --rundir DIR
#        [--params 'KEY VALUE ...'] [--model MODEL.v] [--deck-only]
#        [--fmax-lo HZ] [--fmax-hi HZ] [--fmax-steps N]
#
# NETLIST holds .subckt CELL with the description's ports in order (a
# schematic CDL or Magic's ext2spice output). CORNER is a key of the
# corners in config/limits.tcl. PARAMS is the sizing (the bias current and
# the bias replica's size come from it). Writes into DIR:
#   cell.spice (kit devices as X calls), .spiceinit
#   bias.sp                 the corner's bias, run first: I_B through copies
#                           of the description's replica path, its top drain
#                           held at the design low output level by a bounded
#                           amplifier on VBIAS (::wsd::sim::bias_solve; a lone
#                           device: diode-connected); .op
#   vbias.inc               the solved VBIAS, which every other deck includes
#                           and drives the bias port with from an ideal source
#   dc_high.sp, dc_low.sp   the two static states of the stimulus (a settling
#                           transient from the state's outputs, read at its
#                           end): swing, supply current, tail current
#                           and the DC differential of the toggle rate
#   tran.sp                 the timed sequence: output samples against the
#                           Verilog model, clock-to-output delays at the first
#                           rising clock edges where the model's output rises
#                           and falls (starting from the model's state: .ic)
#   toggle_NN.sp            the maximum toggle rate's runs (the rate circuit
#                           of the stimulus with a sine clock, see
#                           ::wsd::sim::toggle): NN 01 the lower bound, 02 the
#                           upper one, then the bisection steps
#   their logs and outputs, and results.tcl.
# --deck-only writes cell.spice, bias.sp, the DC decks, tran.sp and
# toggle_01.sp (the lower bound) but runs nothing (it still runs the
# Verilog model, which places the delay measures), so no vbias.inc.
# Exit 0 on success; 1 on any failure (a tool missing or failing, a
# measure missing or not a number, an unrecognised netlist line, a bias
# operating point that did not converge, lies at a bound or does not carry
# I_B, a static state that does not hold, the search's lower bound failing
# or its upper bound passing); 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here scl_lib.tcl]

proc usage {msg} {
    puts stderr "scl_bench: $msg"
    puts stderr "usage: tclsh flow/sim/scl_bench.tcl --cell CELL --netlist NETLIST --corner CORNER --rundir DIR \[--params P\] \[--model M\] \[--deck-only\] \[--fmax-lo HZ --fmax-hi HZ --fmax-steps N\]"
    exit 2
}

proc die {msg} {
    puts stderr "scl_bench: FAIL: $msg"
    exit 1
}

# ---------------------------------------------------------------- arguments
set opts [dict create params {} deck_only 0 \
    fmax-lo [dict get $::wsd::sim::toggle lo_Hz] fmax-hi [dict get $::wsd::sim::toggle hi_Hz] \
    fmax-steps [dict get $::wsd::sim::toggle steps]]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --cell - --params - --netlist - --corner - --rundir - --model - --fmax-lo - --fmax-hi - --fmax-steps {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        --deck-only { dict set opts deck_only 1 }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {cell netlist corner rundir} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}
foreach k {fmax-lo fmax-hi} {
    if {![::wsd::sim::is_number [dict get $opts $k]] || [dict get $opts $k] <= 0} {
        usage "--$k '[dict get $opts $k]' is not a positive number"
    }
}
if {[dict get $opts fmax-hi] <= [dict get $opts fmax-lo]} { usage "--fmax-hi must be above --fmax-lo" }
if {![string is integer -strict [dict get $opts fmax-steps]] || [dict get $opts fmax-steps] < 1} {
    usage "--fmax-steps '[dict get $opts fmax-steps]' is not a positive integer"
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Everything below reports a failure through die, never a Tcl trace.
proc main {opts} {
    set cell [dict get $opts cell]
    set corner [dict get $opts corner]
    set netlist [file normalize [dict get $opts netlist]]
    set dir [file normalize [dict get $opts rundir]]
    set params [::wsd::cell::params $cell [dict get $opts params]]
    set model [file normalize [expr {[dict exists $opts model] ? [dict get $opts model]
        : [file join [::wsd::cell::folder $cell] $cell.v]}]]

    set limits [::wsd::sim::load_limits]
    set c [::wsd::sim::corner_info $limits $corner]
    set vdd [dict get $c vdd]
    lassign [::wsd::sim::cml_levels $limits $vdd] vhi vlo
    # Output levels the bench starts a state from (.ic, .nodeset): VDD and
    # VDD less the design swing of §4.
    set ohi $vdd
    set olo [expr {$vdd - [dict get $limits scl_swing design_V]}]
    set stim [::wsd::sim::stimulus $cell]
    set bias [::wsd::cell::bias $cell $params]
    set load [::wsd::cell::rated_load $cell]
    lassign [::wsd::sim::output_pair $cell] q qn
    set ground [lindex [::wsd::cell::ports_of_use $cell ground] 0]

    if {![file readable $netlist]} { die "netlist missing or unreadable: $netlist" }
    file mkdir $dir
    # A failed run must not leave an older run's outputs looking valid.
    foreach f [glob -nocomplain -directory $dir -tails results.tcl bias.* vbias.inc dc_* tran.* toggle_* model_*] {
        file delete -force [file join $dir $f]
    }
    set f [open $netlist r]; set text [read $f]; close $f
    if {[catch {::wsd::sim::convert_netlist $text $cell [::wsd::cell::ports $cell] $ground} conv]} {
        die "netlist $netlist: $conv"
    }
    foreach note [dict get $conv notes] { puts "scl_bench: note: $note" }
    write_file [file join $dir cell.spice] \
        "* $cell converted for the kit's ngspice models by flow/sim/scl_bench.tcl\n* from $netlist\n[dict get $conv spice]"
    write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/scl_bench.tcl]

    set ctx [dict create cell $cell corner $corner c $c vhi $vhi vlo $vlo ohi $ohi olo $olo \
        bias $bias load $load q $q qn $qn stim $stim dir $dir model $model]
    write_file [file join $dir bias.sp] [bias_deck $ctx]
    foreach state {high low} {
        write_file [file join $dir dc_$state.sp] [dc_deck $ctx $state]
    }
    # The model places the delay measures and the start state.
    set seq [dict get $stim sequence]
    set ev [::wsd::sim::sequence_events $seq]
    set times [dict get $ev sample_times]
    if {[catch {::wsd::sim::sequence_model $cell $model $seq $times [file join $dir model_tran]} mrun]} {
        die "model on the sequence: $mrun"
    }
    set edges [::wsd::sim::delay_edges $ev [dict get $mrun samples]]
    write_file [file join $dir tran.sp] [tran_deck $ctx $ev $edges [dict get $mrun init]]
    set lo [dict get $opts fmax-lo]
    write_file [file join $dir toggle_01.sp] [toggle_deck $ctx $lo \
        [toggle_init $ctx $lo [file join $dir model_toggle_01]] toggle_01.wave]
    if {[dict get $opts deck_only]} {
        puts "scl_bench: decks written to $dir (--deck-only, nothing simulated)"
        return
    }

    # Tools: ngspice first, so a missing simulator is what the message names.
    if {[catch {::wsd::sim::ngspice_ready} msg]} { die $msg }

    # The corner's bias, before every other deck (they include vbias.inc);
    # its convergence is judged before the log's error lines, so that a
    # failed operating point is named as such.
    ngspice_exec $dir bias
    if {[catch {::wsd::sim::bias_solution [file join $dir bias.out] [file join $dir bias.log] \
            [dict get $bias current_A] $vdd [bias_reference $ctx]} sol]} {
        die "$sol; see [file join $dir bias.sp]"
    }
    log_errors $dir bias
    set vbias [dict get $sol vbias_V]
    write_file [file join $dir vbias.inc] [format "* VBIAS of corner %s solved by bias.sp (flow/sim/scl_bench.tcl): path current %.6g A, top drain %.6g V\n.param vbias_V=%s\n" \
        $corner [dict get $sol current_A] [dict get $sol drain_V] $vbias]
    puts [format "scl_bench: %s %s bias: VBIAS %.4f V (%s), path current %.2f uA, top drain %.4f V" $cell $corner $vbias \
        [bias_form $bias] [expr {[dict get $sol current_A] * 1e6}] [dict get $sol drain_V]]

    # a. The two static states: swing, supply current, tail current, DC differential.
    set dcv {}
    foreach state {high low} {
        run_ngspice $dir dc_$state
        set v [read_values [file join $dir dc_$state.out] {q qn i vbias}]
        set want [dict get $stim dc_states $state outputs $q]
        set got [expr {[dict get $v q] > [dict get $v qn]}]
        if {$got != $want} {
            die "static state $state: V($q) - V($qn) = [format %.4g [expr {[dict get $v q] - [dict get $v qn]}]] V, the stimulus expects $q = $want"
        }
        foreach k {q qn i} { dict set dcv ${k}_$state [dict get $v $k] }
    }
    set fig [::wsd::sim::dc_figures $dcv]
    set tails [dict get $bias tails]
    set tail [::wsd::sim::tail_error [dict get $dcv i_high] [dict get $dcv i_low] [llength $tails] [dict get $bias current_A]]
    set dc_levels [dict create]
    foreach k {q_high qn_high q_low qn_low} { dict set dc_levels $k [dict get $dcv $k] }
    set dc_diff [::wsd::sim::dc_differential $dc_levels]

    # b. The timed sequence: samples and clock-to-output delays.
    set names [list delay_rise delay_fall]
    for {set i 0} {$i < [llength $times]} {incr i} { lappend names s$i }
    run_ngspice $dir tran
    set trv [read_values [file join $dir tran.out] $names]
    set samples {}
    set vdiff {}
    for {set i 0} {$i < [llength $times]} {incr i} {
        set v [dict get $trv s$i]
        lappend samples [expr {$v > 0 ? 1 : 0}]
        lappend vdiff [format %.4f $v]
    }
    # Every output crossing of the sequence against the model, not the
    # samples alone (check_scl compares the samples with the model again).
    if {[catch {
        ::wsd::sim::sequence_judge [::wsd::sim::read_wave [file join $dir tran.wave] qdiff] $times [dict get $mrun samples] $dc_diff
    } seqv]} { die "timed sequence: $seqv" }
    if {![dict get $seqv pass]} { die "timed sequence: the output does not follow the model at every crossing: [dict get $seqv why]" }

    # c. Maximum toggle rate.
    set ::toggle_run 0
    set search [::wsd::sim::fmax_search [list toggle_simulate $ctx $dc_diff] \
        [dict get $opts fmax-lo] [dict get $opts fmax-hi] [dict get $opts fmax-steps]]
    set runs {}
    foreach run [dict get $search runs] {
        lassign $run f r
        lappend runs [list $f [dict get $r pass] [dict get $r periods_wrong] [format %.4f [dict get $r ratio]]]
    }

    set results [dict create \
        cell $cell params $params corner $corner netlist $netlist \
        swing_V [format %.6g [dict get $fig swing]] \
        swing_q_V [format %.6g [dict get $fig swing_q]] \
        swing_qn_V [format %.6g [dict get $fig swing_qn]] \
        supply_A [format %.6g [dict get $fig supply]] \
        delay_rise_s [format %.6g [dict get $trv delay_rise]] \
        delay_fall_s [format %.6g [dict get $trv delay_fall]] \
        delay_edges_s $edges \
        samples $samples sample_times $times stimulus $seq sample_vdiff_V $vdiff \
        sequence_crossings [dict get $seqv crossings] sequence_amplitude_V [format %.6g [dict get $seqv amplitude_V]] \
        vdd_V $vdd temp_C [dict get $c temp] mos [dict get $c mos] res [dict get $c res] \
        ib_A [dict get $bias current_A] vbias_V $vbias load_F $load \
        cml_high_V $vhi cml_low_V $vlo \
        bias_replica [dict create form [bias_form $bias] devices [dict get $bias replica] \
            gates_V [dict get $ctx vhi] drain_V [bias_reference $ctx] \
            solved_drain_V [dict get $sol drain_V] current_A [dict get $sol current_A]] \
        tail_count [llength $tails] tails $tails \
        tail_current_A [dict map {k x} [dict get $tail tail_A] {format %.6g $x}] \
        tail_current_errors [dict map {k x} [dict get $tail errors] {format %.6g $x}] \
        tail_current_error [format %.6g [dict get $tail error]] \
        floating_nodes [dict get $conv floating_nodes] \
        fmax_Hz [dict get $search pass_Hz] \
        fmax_fail_Hz [dict get $search fail_Hz] \
        fmax_amplitude_ratio [format %.4f [dict get $search pass_run ratio]] \
        fmax_resolution_Hz [dict get $search resolution_Hz] \
        fmax_search [::wsd::sim::toggle_definition [dict get $opts fmax-lo] [dict get $opts fmax-hi] [dict get $opts fmax-steps]] \
        dc_levels_V $dc_levels \
        dc_diff_V [format %.6g $dc_diff] \
        fmax_pass_run [run_record [dict get $search pass_run]] \
        fmax_fail_run [run_record [dict get $search fail_run]] \
        fmax_runs $runs \
    ]
    ::wsd::sim::write_results [file join $dir results.tcl] $results
    puts [format "scl_bench: %s %s swing %.4f V (%s %.4f, %s %.4f), supply %.1f uA, clock-to-output rise %.1f ps fall %.1f ps, %d samples" \
        $cell $corner [dict get $fig swing] $q [dict get $fig swing_q] $qn [dict get $fig swing_qn] \
        [expr {[dict get $fig supply] * 1e6}] \
        [expr {[dict get $trv delay_rise] * 1e12}] [expr {[dict get $trv delay_fall] * 1e12}] \
        [llength $samples]]
    puts [format "scl_bench: %s %s tail current %.2f / %.2f uA (states high / low, supply over %d tail(s)), error %+.2f %% of I_B" \
        $cell $corner [expr {[dict get $tail tail_A high] * 1e6}] [expr {[dict get $tail tail_A low] * 1e6}] \
        [llength $tails] [expr {100 * [dict get $tail error]}]]
    puts [format "scl_bench: %s %s maximum toggle rate %.3f GHz (amplitude %.1f %% of DC there), fails at %.3f GHz (%s); %d runs, resolution %.3g MHz" \
        $cell $corner [expr {[dict get $search pass_Hz] / 1e9}] [expr {100 * [dict get $search pass_run ratio]}] \
        [expr {[dict get $search fail_Hz] / 1e9}] [::wsd::sim::toggle_describe [dict get $search fail_run]] \
        [llength $runs] [expr {[dict get $search resolution_Hz] / 1e6}]]
    puts "scl_bench: wrote [file join $dir results.tcl]"
}

# Corner, supplies and the bias: VBIAS from an ideal source at the value
# bias.sp solved (vbias.inc). The cell's supply is VDD alone, so I(VDD) is
# the cell's current.
proc deck_head {ctx title} {
    set c [dict get $ctx c]
    set b [dict get $ctx bias]
    set s [corner_head $ctx $title]
    append s ".param vdd_V=[dict get $c vdd] ib_A=[dict get $b current_A]\n"
    append s "* CML levels: high [dict get $ctx vhi] V, low [dict get $ctx vlo] V\n"
    append s ".include cell.spice\n"
    append s "* VBIAS solved by bias.sp for I_B ib_A through the replica path ([bias_form $b]).\n"
    append s ".include vbias.inc\n"
    append s "VDD vdd 0 {vdd_V}\n"
    append s "VBIAS [string tolower [dict get $b port]] 0 {vbias_V}\n"
    return $s
}

proc corner_head {ctx title} {
    set c [dict get $ctx c]
    set s "* [dict get $ctx cell] bench: $title, corner [dict get $ctx corner] (whetstone-div specification, sections 2 and 4)\n"
    append s "* generated by flow/sim/scl_bench.tcl from config/limits.tcl and cells/[dict get $ctx cell]\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n"
    append s ".lib cornerRES.lib [dict get $c res]\n"
    append s ".temp [dict get $c temp]\n"
    return $s
}

# "path MMD2 MMC1 MMT" or "diode-connected MMT": the replica as the
# description names it.
proc bias_form {b} {
    set names [lmap d [dict get $b replica] {dict get $d name}]
    return [expr {[llength $names] == 1 ? "diode-connected [lindex $names 0]" : "path [join $names]"}]
}

# The top drain's reference of the replica path: the design low output
# level; "" for a lone, diode-connected device.
proc bias_reference {ctx} {
    if {[llength [dict get $ctx bias replica]] == 1} { return "" }
    return [format %.6g [dict get $ctx olo]]
}

# Instance parameters of a kit device: W and L in um.
proc device_params {vals} {
    set rp {}
    dict for {k v} $vals {
        lappend rp [expr {[string tolower $k] in {w l} ? "[string tolower $k]=[format %.6g $v]u" : "$k=[format %.6g $v]"}]
    }
    return [join $rp]
}

# The corner's bias deck (::wsd::sim::bias_solve): copies XB1.. of the
# replica path in series from the top drain rd down to the ammeter VAMM,
# I_B into rd, every gate but the tail's at the CML high level; the bounded
# amplifier BAMP drives the tail's gate, VBIAS, until rd sits at the design
# low output level. A lone device is diode-connected and fed I_B.
proc bias_deck {ctx} {
    set b [dict get $ctx bias]
    set cell [dict get $ctx cell]
    set devs [dict get $b replica]
    set bn [string tolower [dict get $b port]]
    set s [corner_head $ctx "bias ([bias_form $b])"]
    append s [format ".param vdd_V=%s ib_A=%s vhi_V=%s vref_V=%s gain=%s\n" [dict get $ctx c vdd] \
        [dict get $b current_A] [format %.6g [dict get $ctx vhi]] [format %.6g [dict get $ctx olo]] [dict get $::wsd::sim::bias_solve gain]]
    append s "VDD vdd 0 {vdd_V}\n"
    set n [llength $devs]
    if {$n == 1} {
        append s "* I_B into a diode-connected copy of the tail (cells/$cell/cell.tcl, bias).\n"
        append s "IB vdd $bn {ib_A}\n"
        append s "* XB1: [dict get [lindex $devs 0] name]\n"
        append s "XB1 $bn $bn bamm 0 [dict get [lindex $devs 0] model] [device_params [dict get [lindex $devs 0] params]]\n"
        set drain $bn
    } else {
        append s "* I_B through copies of the path of cells/$cell/cell.tcl (bias), top to bottom; the gates\n"
        append s "* but the tail's at the CML high level, the top drain held at VDD less the design swing.\n"
        append s "VGH vgh 0 {vhi_V}\nVREF vref 0 {vref_V}\nIB vdd rd {ib_A}\n"
        set d rd
        for {set k 1} {$k <= $n} {incr k} {
            set dev [lindex $devs [expr {$k - 1}]]
            set g [expr {$k == $n ? $bn : "vgh"}]
            set src [expr {$k == $n ? "bamm" : "n$k"}]
            append s "* XB$k: [dict get $dev name]\n"
            append s "XB$k $d $g $src 0 [dict get $dev model] [device_params [dict get $dev params]]\n"
            set d $src
        }
        append s "BAMP $bn 0 V = max(0, min(vdd_V, gain*(v(rd)-v(vref))))\n"
        append s ".nodeset v($bn)={vdd_V/2} v(rd)={vref_V}\n"
        set drain rd
    }
    append s "VAMM bamm 0 0\n"
    append s ".control\nop\n"
    append s "echo \"vbias \$&v($bn)\" > bias.out\n"
    append s "echo \"drain \$&v($drain)\" >> bias.out\n"
    append s "echo \"i \$&i(vamm)\" >> bias.out\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# One instance of the cell: signal ports on the nets of CONN (default:
# their lower-case names), the others on the nets of their use.
proc dut {ctx name {conn {}}} {
    set cell [dict get $ctx cell]
    set nets {}
    foreach p [::wsd::cell::ports $cell] {
        if {[dict exists $conn $p]} { lappend nets [dict get $conn $p] } else { lappend nets [::wsd::sim::bench_net $cell $p] }
    }
    return "X$name [join $nets] $cell\n"
}

# Rated load on the measured output pair.
proc loads {ctx} {
    set l [dict get $ctx load]
    return "* Rated load (cells/[dict get $ctx cell]/cell.tcl), one per output.\nCLQ [string tolower [dict get $ctx q]] 0 $l\nCLQN [string tolower [dict get $ctx qn]] 0 $l\n"
}

# Static sources of the input pairs: LEVELS {PORT 0|1 ...} of true pins.
proc static_inputs {ctx levels what} {
    set cell [dict get $ctx cell]
    set s ""
    foreach pr [concat [::wsd::cell::pairs $cell data] [::wsd::cell::pairs $cell clock]] {
        lassign $pr t c
        if {![dict exists $levels $t]} { die "$what does not set the input pair $t/$c" }
        set v [dict get $levels $t]
        set hi [dict get $ctx vhi]; set lo [dict get $ctx vlo]
        append s "V$t [string tolower $t] 0 [expr {$v ? $hi : $lo}]\n"
        append s "V$c [string tolower $c] 0 [expr {$v ? $lo : $hi}]\n"
    }
    return $s
}

# Levels of the output pair for a state (1: true output high).
proc output_levels {ctx v} {
    set a [expr {$v ? [dict get $ctx ohi] : [dict get $ctx olo]}]
    set b [expr {$v ? [dict get $ctx olo] : [dict get $ctx ohi]}]
    return "v([string tolower [dict get $ctx q]])=$a v([string tolower [dict get $ctx qn]])=$b"
}

proc dc_deck {ctx state} {
    set st [dict get $ctx stim dc_states $state]
    set s [deck_head $ctx "static state $state"]
    append s [dut $ctx DUT] [loads $ctx]
    append s [static_inputs $ctx [dict get $st inputs] "dc_state $state"]
    set v [dict get $st outputs [dict get $ctx q]]
    # The state's output (stimulus.tcl) is held while the initial operating
    # point is found, then released: the levels read at the end of a
    # settling transient are a state that holds, never the balanced
    # (metastable) solution that an .op can land on.
    append s "* The state's output (cells/[dict get $ctx cell]/stimulus.tcl), held for the initial point.\n"
    append s ".ic [output_levels $ctx $v]\n"
    set q [string tolower [dict get $ctx q]]
    set qn [string tolower [dict get $ctx qn]]
    set settle [dict get $::wsd::sim::static_settle]
    append s ".control\ntran [dict get $settle step_s] [dict get $settle stop_s]\n"
    append s "let last = length(time) - 1\n"
    append s "let q_end = v($q)\[last\]\nlet qn_end = v($qn)\[last\]\nlet i_end = i(vdd)\[last\]\n"
    append s "let vbias_end = v([string tolower [dict get $ctx bias port]])\[last\]\n"
    append s "echo \"q \$&q_end\" > dc_$state.out\n"
    append s "echo \"qn \$&qn_end\" >> dc_$state.out\n"
    append s "echo \"i \$&i_end\" >> dc_$state.out\n"
    append s "echo \"vbias \$&vbias_end\" >> dc_$state.out\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# The timed sequence: PWL CML sources, the model's start state as .ic,
# a sample measure at each sample time, and the delays from the rising
# differential clock crossing of EDGES to the output's zero crossing.
proc tran_deck {ctx ev edges init} {
    set cell [dict get $ctx cell]
    set seq [dict get $ctx stim sequence]
    set edge [dict get $seq edge_s]
    set hi [dict get $ctx vhi]; set lo [dict get $ctx vlo]
    set s [deck_head $ctx "timed sequence"]
    append s [dut $ctx DUT] [loads $ctx]
    append s "* Sequence of cells/$cell/stimulus.tcl, CML levels.\n"
    set drives [list [dict get $ev clock] [dict get $ev clock_initial] [dict get $ev clock_changes]]
    dict for {p d} [dict get $ev data] { lappend drives $p [lindex $d 0] [lindex $d 1] }
    foreach {t init0 changes} $drives {
        set cp [::wsd::sim::complement $cell $t]
        append s [::wsd::sim::pwl_source V$t [string tolower $t] $init0 $changes $edge $hi $lo]\n
        append s [::wsd::sim::pwl_source V$cp [string tolower $cp] [expr {!$init0}] [::wsd::sim::invert_changes $changes] $edge $hi $lo]\n
    }
    set q [string tolower [dict get $ctx q]]
    set qn [string tolower [dict get $ctx qn]]
    if {![dict exists $init $q]} { die "the model gave no start value of $q" }
    append s "* The model's start state.\n.ic [output_levels $ctx [dict get $init $q]]\n"
    set ck [string tolower [dict get $ev clock]]
    set ckn [string tolower [::wsd::sim::complement $cell [dict get $ev clock]]]
    append s ".control\n"
    append s [format "tran 1p %.6e 0 2p\n" [dict get $ev t_stop]]
    append s "let ckdiff = v($ck) - v($ckn)\nlet qdiff = v($q) - v($qn)\n"
    # The search starts a quarter period before the edge, where the output
    # is still held, so the first crossing is the one the edge causes.
    set quarter [expr {[dict get $seq period_s] / 4.0}]
    foreach {kind dir} {rise RISE fall FALL} {
        set td [format %.6e [expr {[dict get $edges $kind] - $quarter}]]
        append s "meas tran delay_$kind TRIG ckdiff VAL=0 RISE=1 TD=$td TARG qdiff VAL=0 $dir=1 TD=$td\n"
    }
    append s "echo \"delay_rise \$&delay_rise\" > tran.out\n"
    append s "echo \"delay_fall \$&delay_fall\" >> tran.out\n"
    append s [sample_measures [dict get $ev sample_times] tran.out]
    append s [::wsd::sim::qdiff_wrdata tran.wave]
    append s "quit\n.endc\n.end\n"
    return $s
}

# Measures of qdiff at each of TIMES, named s0, s1, ..., appended to OUTFILE.
proc sample_measures {times outfile} {
    set s ""
    set i 0
    foreach t $times {
        append s [format "meas tran s%d FIND qdiff AT=%.9e\n" $i $t]
        incr i
    }
    for {set j 0} {$j < $i} {incr j} { append s "echo \"s$j \$&s$j\" >> $outfile\n" }
    return $s
}

# The model's start state of the rate circuit at F ({net v ...}); the rate
# deck starts every instance output there.
proc toggle_init {ctx f dir} {
    if {[catch {::wsd::sim::toggle_model [dict get $ctx cell] [dict get $ctx model] \
            [dict get $ctx stim rate_instances] $f $dir} r]} {
        die "model on the rate circuit at $f Hz: $r"
    }
    return $r
}

# The rate circuit at F: the stimulus's rate_instances, a sine clock at the
# CML levels (ck = cm - a cos, ckn = cm + a cos: SIN with phase -90 and
# +90 degrees), the rated load on q/qn, every instance output started at
# the model's state, and V(q) - V(qn) written as a waveform to WAVEFILE
# (time and qdiff, a header naming them).
proc toggle_deck {ctx f mrun wavefile} {
    set ts [::wsd::sim::toggle_stimulus $f]
    set hi [dict get $ctx vhi]; set lo [dict get $ctx vlo]
    set cm [expr {0.5 * ($hi + $lo)}]
    set a [expr {0.5 * ($hi - $lo)}]
    set s [deck_head $ctx [format "maximum toggle rate at %.6g GHz" [expr {$f / 1e9}]]]
    dict for {name conn} [dict get $ctx stim rate_instances] { append s [dut $ctx $name $conn] }
    append s "CLQ q 0 [dict get $ctx load]\nCLQN qn 0 [dict get $ctx load]\n"
    append s [format "VCK ck 0 SIN(%.6g %.6g %.9g 0 0 -90)\n" $cm $a $f]
    append s [format "VCKN ckn 0 SIN(%.6g %.6g %.9g 0 0 90)\n" $cm $a $f]
    set ic {}
    dict for {net v} [dict get $mrun init] {
        lappend ic "v($net)=[expr {$v ? [dict get $ctx ohi] : [dict get $ctx olo]}]"
    }
    append s "* The model's start state of every instance output.\n.ic [join $ic]\n"
    append s ".control\n"
    set step [expr {[dict get $ts period_s] / [dict get $::wsd::sim::toggle steps_per_period]}]
    append s [format "tran %.6e %.9e 0 %.6e\n" $step [dict get $ts t_stop] $step]
    append s [::wsd::sim::qdiff_wrdata $wavefile]
    append s "quit\n.endc\n.end\n"
    return $s
}

# One run of the toggle search at frequency F: the model on the rate
# circuit, ngspice on its deck, the judge of "divides correctly" on its
# waveform (scl_lib's toggle_judge). Returns the verdict dict with the
# run's frequency and the fixed-phase reading.
proc toggle_simulate {ctx dc_diff f} {
    set dir [dict get $ctx dir]
    set name [format toggle_%02d [incr ::toggle_run]]
    set mrun [toggle_init $ctx $f [file join $dir model_$name]]
    set ts [::wsd::sim::toggle_stimulus $f]
    write_file [file join $dir $name.sp] [toggle_deck $ctx $f $mrun $name.wave]
    run_ngspice $dir $name
    if {[catch {
        set wave [::wsd::sim::read_wave [file join $dir $name.wave] qdiff]
        ::wsd::sim::toggle_judge $wave $ts [dict get $mrun samples] $dc_diff
    } r]} { die "toggle run $name at $f Hz: $r" }
    puts [format "scl_bench: toggle %s %.4f GHz: %s (%s)" $name [expr {$f / 1e9}] \
        [expr {[dict get $r pass] ? "pass" : "fail"}] [::wsd::sim::toggle_describe $r]]
    return [dict merge $r [dict create f_Hz $f sample_times [dict get $ts sample_times] wave $name.wave]]
}

# The part of a toggle run the results keep: the verdict, its events (the
# crossings and half-period peaks check_scl re-judges) and the fixed-phase
# reading.
proc run_record {r} {
    set out {}
    foreach k {f_Hz pass why periods_wrong crossings amplitude_V ratio events sample_times samples sample_vdiff_V
            mismatches phase_amplitude_V wave} {
        set v [dict get $r $k]
        if {$k in {amplitude_V ratio phase_amplitude_V}} { set v [format %.6g $v] }
        dict set out $k $v
    }
    return $out
}

# ngspice through scl_lib.tcl's runner (::wsd::sim::run_ngspice and its
# two halves); a failure ends the bench.
proc run_ngspice {dir name} {
    if {[catch {::wsd::sim::run_ngspice $dir $name} msg]} { die $msg }
}
proc ngspice_exec {dir name} {
    if {[catch {::wsd::sim::ngspice_exec $dir $name} msg]} { die $msg }
}
proc log_errors {dir name} {
    if {[catch {::wsd::sim::ngspice_log_errors $dir $name} msg]} { die $msg }
}

# The bench's measures (::wsd::sim::read_values); a bad file ends the bench.
proc read_values {path names} {
    if {[catch {::wsd::sim::read_values $path $names} vals]} { die $vals }
    return $vals
}

if {[catch {main $opts} err]} {
    die $err
}
exit 0
