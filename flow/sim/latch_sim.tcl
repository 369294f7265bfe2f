# ngspice bench of wsd_scl_latch at one corner (whetstone-div specification,
# §4 swing and CML inputs, §8.3 extraction gate).
#
#   tclsh flow/sim/latch_sim.tcl --netlist NETLIST --corner CORNER --rundir DIR
#                                [--ib 300e-6] [--model MODEL.v] [--deck-only]
#                                [--fmax-lo HZ] [--fmax-hi HZ] [--fmax-steps N]
#
# NETLIST holds .subckt wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS (hand
# CDL or Magic ext2spice output). CORNER is a key of the corners in
# config/limits.tcl. Writes into DIR: netlist_source.spice (the input copy),
# cell.spice (kit devices as X calls), .spiceinit, dc.sp, tran.sp,
# tb_latch.v (the Verilog bench of the same stimulus), their logs and
# results.tcl. --deck-only writes the files but runs nothing.
#
# Maximum toggle rate (whetstone-div specification, §4): bisection between
# --fmax-lo and --fmax-hi (default 1 GHz .. 40 GHz) in --fmax-steps steps
# (default 12; see ::wsd::sim::toggle in sim_lib.tcl for the bench and the
# pass criterion). Each run writes toggle_NN.sp (NN: 01 the lower bound, 02
# the upper one, then the bisection steps), its log and toggle_NN.out; the
# Verilog model (MODEL.v, default cells/wsd_scl_latch/wsd_scl_latch.v) gives
# the expected bits of each run. results.tcl gets fmax_Hz (highest passing
# frequency), fmax_fail_Hz (the failing one just above it), their
# resolution, the amplitude ratio at fmax, both runs' samples and the DC
# levels they are judged against.
# Exit 0 on success; 1 on any failure (ngspice, iverilog or vvp missing or
# failing, a measure missing or not a number, an unrecognised netlist line,
# the lower bound of the toggle search failing or its upper bound passing);
# 2 on bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here sim_lib.tcl]

proc usage {msg} {
    puts stderr "latch_sim: $msg"
    puts stderr "usage: tclsh flow/sim/latch_sim.tcl --netlist NETLIST --corner CORNER --rundir DIR \[--ib AMPS\] \[--deck-only\]"
    exit 2
}

proc die {msg} {
    puts stderr "latch_sim: FAIL: $msg"
    exit 1
}

# ---------------------------------------------------------------- arguments
set opts [dict create ib $::wsd::sim::default_ib_A deck_only 0 \
    model [file join $::wsd::root cells $::wsd::sim::cell $::wsd::sim::cell.v] \
    fmax-lo [dict get $::wsd::sim::toggle lo_Hz] fmax-hi [dict get $::wsd::sim::toggle hi_Hz] \
    fmax-steps [dict get $::wsd::sim::toggle steps]]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --netlist - --corner - --rundir - --ib - --model - --fmax-lo - --fmax-hi - --fmax-steps {
            if {$i + 1 >= $argc} { usage "$a needs a value" }
            dict set opts [string range $a 2 end] [lindex $argv [incr i]]
        }
        --deck-only { dict set opts deck_only 1 }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {netlist corner rundir} {
    if {![dict exists $opts $k]} { usage "--$k is required" }
}
set ib [dict get $opts ib]
if {![::wsd::sim::is_number $ib] || $ib <= 0} { usage "--ib '$ib' is not a positive number" }
foreach k {fmax-lo fmax-hi} {
    if {![::wsd::sim::is_number [dict get $opts $k]] || [dict get $opts $k] <= 0} {
        usage "--$k '[dict get $opts $k]' is not a positive number"
    }
}
if {[dict get $opts fmax-hi] <= [dict get $opts fmax-lo]} { usage "--fmax-hi must be above --fmax-lo" }
if {![string is integer -strict [dict get $opts fmax-steps]] || [dict get $opts fmax-steps] < 1} {
    usage "--fmax-steps '[dict get $opts fmax-steps]' is not a positive integer"
}

# Everything below reports a failure through die, never a Tcl trace.
proc main {opts} {
    set ib [dict get $opts ib]
    set corner [dict get $opts corner]
    set netlist [file normalize [dict get $opts netlist]]
    set dir [file normalize [dict get $opts rundir]]

    set limits [::wsd::sim::load_limits]
    set c [::wsd::sim::corner_info $limits $corner]
    set vdd [dict get $c vdd]
    lassign [::wsd::sim::cml_levels $limits $vdd] vhi vlo

    if {![file readable $netlist]} { die "netlist missing or unreadable: $netlist" }
    file mkdir $dir
    # A failed run must not leave an older run's outputs looking valid.
    foreach f [concat {results.tcl dc.out tran.out dc.log tran.log} \
            [glob -nocomplain -directory $dir -tails toggle_*]] {
        file delete -force [file join $dir $f]
    }

    set f [open $netlist r]; set text [read $f]; close $f
    file copy -force $netlist [file join $dir netlist_source.spice]
    if {[catch {::wsd::sim::convert_netlist $text} conv]} {
        die "netlist $netlist: $conv"
    }
    foreach note [dict get $conv notes] { puts "latch_sim: note: $note" }
    write_file [file join $dir cell.spice] \
        "* $::wsd::sim::cell converted for the kit's ngspice models by flow/sim/latch_sim.tcl\n* from $netlist\n[dict get $conv spice]"

    set stim $::wsd::sim::stimulus_default
    set ev [::wsd::sim::stimulus_events $stim]
    set tail [dict get $conv tail]

    write_file [file join $dir .spiceinit] [::wsd::sim::spiceinit flow/sim/latch_sim.tcl]
    set common [deck_common $corner $c $ib $vhi $vlo $tail]
    write_file [file join $dir dc.sp] [dc_deck $common $vhi $vlo]
    write_file [file join $dir tran.sp] [tran_deck $common $stim $ev $vhi $vlo]
    write_file [file join $dir tb_latch.v] [::wsd::sim::verilog_tb $stim [dict get $ev sample_times]]
    # The toggle bench at the search's lower bound, for inspection.
    set lo [dict get $opts fmax-lo]
    write_file [file join $dir toggle_01.sp] [toggle_deck $common [::wsd::sim::toggle_stimulus $lo] $vhi $vlo toggle_01.out]
    if {[dict get $opts deck_only]} {
        puts "latch_sim: decks written to $dir (--deck-only, nothing run)"
        return
    }

    # Tools: ngspice first, so a missing simulator is what the message names.
    if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH" }
    if {[auto_execok timeout] eq ""} { die "timeout (coreutils) not found on PATH" }
    # The toggle search needs the model in Icarus Verilog.
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { die "$tool not found on PATH" }
    }
    set model [file normalize [dict get $opts model]]
    if {![file readable $model]} { die "model file missing: $model" }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        die "PDK_ROOT is unset or has no ihp-sg13g2 kit"
    }
    set ::env(PDK) ihp-sg13g2

    # a. DC, transparent, D high then D low.
    run_ngspice $dir dc
    set dcv [read_values [file join $dir dc.out] {q_d1 qn_d1 i_d1 q_d0 qn_d0 i_d0 vbias}]
    # Swings, their least and the greater supply current: sim_lib.tcl.
    set fig [::wsd::sim::dc_figures $dcv]
    set swing_q [dict get $fig swing_q]
    set swing_qn [dict get $fig swing_qn]
    set swing [dict get $fig swing]
    set supply [dict get $fig supply]

    # b, c. Transient: samples and clock-to-Q.
    set times [dict get $ev sample_times]
    set names [list tclkq_rise tclkq_fall]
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

    # d. Maximum toggle rate.
    set dc_levels [dict create]
    foreach k {q_d1 qn_d1 q_d0 qn_d0} { dict set dc_levels $k [dict get $dcv $k] }
    set dc_diff [::wsd::sim::dc_differential $dc_levels]
    set ::toggle_run 0
    set search [::wsd::sim::fmax_search [list toggle_simulate $dir $common $vhi $vlo $model $dc_diff] \
        [dict get $opts fmax-lo] [dict get $opts fmax-hi] [dict get $opts fmax-steps]]
    set runs {}
    foreach run [dict get $search runs] {
        lassign $run f r
        lappend runs [list $f [dict get $r pass] [dict get $r mismatches] [format %.4f [dict get $r ratio]]]
    }
    set fmax_search [dict create lo_Hz [dict get $opts fmax-lo] hi_Hz [dict get $opts fmax-hi] \
        steps [dict get $opts fmax-steps]]
    dict for {k v} $::wsd::sim::toggle {
        if {$k ni {lo_Hz hi_Hz steps}} { dict set fmax_search $k $v }
    }

    set results [dict create \
        corner $corner \
        netlist $netlist \
        swing_V [format %.6g $swing] \
        swing_q_V [format %.6g $swing_q] \
        swing_qn_V [format %.6g $swing_qn] \
        supply_A [format %.6g $supply] \
        tclkq_rise_s [format %.6g [dict get $trv tclkq_rise]] \
        tclkq_fall_s [format %.6g [dict get $trv tclkq_fall]] \
        samples $samples \
        sample_times $times \
        stimulus $stim \
        sample_vdiff_V $vdiff \
        vdd_V $vdd temp_C [dict get $c temp] mos [dict get $c mos] res [dict get $c res] \
        ib_A $ib vbias_V [dict get $dcv vbias] load_F $::wsd::sim::rated_load_F \
        cml_high_V $vhi cml_low_V $vlo \
        tail_replica $tail tail_source [dict get $conv tail_source] \
        floating_nodes [dict get $conv floating_nodes] \
        fmax_Hz [dict get $search pass_Hz] \
        fmax_fail_Hz [dict get $search fail_Hz] \
        fmax_amplitude_ratio [format %.4f [dict get $search pass_run ratio]] \
        fmax_resolution_Hz [dict get $search resolution_Hz] \
        fmax_search $fmax_search \
        dc_levels_V $dc_levels \
        dc_diff_V [format %.6g $dc_diff] \
        fmax_pass_run [run_record [dict get $search pass_run]] \
        fmax_fail_run [run_record [dict get $search fail_run]] \
        fmax_runs $runs \
    ]
    ::wsd::sim::write_results [file join $dir results.tcl] $results
    puts [format "latch_sim: %s swing %.4f V (Q %.4f, QN %.4f), supply %.1f uA, tclkq rise %.1f ps fall %.1f ps, %d samples" \
        $corner $swing $swing_q $swing_qn [expr {$supply * 1e6}] \
        [expr {[dict get $trv tclkq_rise] * 1e12}] [expr {[dict get $trv tclkq_fall] * 1e12}] \
        [llength $samples]]
    puts [format "latch_sim: %s maximum toggle rate %.3f GHz (amplitude %.1f %% of DC there), fails at %.3f GHz (%s); %d runs, resolution %.3g MHz" \
        $corner [expr {[dict get $search pass_Hz] / 1e9}] [expr {100 * [dict get $search pass_run ratio]}] \
        [expr {[dict get $search fail_Hz] / 1e9}] [::wsd::sim::toggle_describe [dict get $search fail_run]] \
        [llength $runs] [expr {[dict get $search resolution_Hz] / 1e6}]]
    puts "latch_sim: wrote [file join $dir results.tcl]"
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Corner, supplies, bias replica, cell and rated load; the input sources
# are added per deck.
proc deck_common {corner c ib vhi vlo tail} {
    set s "* wsd_scl_latch bench, corner $corner (whetstone-div specification, sections 2 and 4)\n"
    append s "* generated by flow/sim/latch_sim.tcl from config/limits.tcl\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]\n"
    append s ".lib cornerRES.lib [dict get $c res]\n"
    append s ".temp [dict get $c temp]\n"
    append s ".param vdd_V=[dict get $c vdd] ib_A=$ib\n"
    append s "* CML levels: high $vhi V, low $vlo V\n"
    append s ".include cell.spice\n"
    append s "* The cell's own supply; the bias replica has its own, so I(VDD) is the cell's current.\n"
    append s "VDD vdd 0 {vdd_V}\n"
    append s "VDDBIAS vddbias 0 {vdd_V}\n"
    append s "* Diode-connected replica of the tail fed with I_B sets VBIAS.\n"
    append s "IB vddbias vbias {ib_A}\n"
    append s [format "XMBIAS vbias vbias 0 0 sg13_lv_nmos w=%.6gu l=%.6gu ng=%d\n" \
        [expr {[dict get $tail w] * 1e6}] [expr {[dict get $tail l] * 1e6}] [dict get $tail ng]]
    append s "XDUT d dn ck ckn q qn vbias vdd 0 $::wsd::sim::cell\n"
    append s "* Rated load of the bench, one per output.\n"
    append s "CLQ q 0 $::wsd::sim::rated_load_F\n"
    append s "CLQN qn 0 $::wsd::sim::rated_load_F\n"
    return $s
}

proc dc_deck {common vhi vlo} {
    set s $common
    append s "* Transparent (CK high); D high, then D low.\n"
    append s "VD d 0 $vhi\nVDN dn 0 $vlo\nVCK ck 0 $vhi\nVCKN ckn 0 $vlo\n"
    append s ".control\n"
    append s "op\n"
    append s "echo \"q_d1 \$&v(q)\" > dc.out\n"
    append s "echo \"qn_d1 \$&v(qn)\" >> dc.out\n"
    append s "echo \"i_d1 \$&i(vdd)\" >> dc.out\n"
    append s "echo \"vbias \$&v(vbias)\" >> dc.out\n"
    append s "alter vd dc=$vlo\nalter vdn dc=$vhi\n"
    append s "op\n"
    append s "echo \"q_d0 \$&v(q)\" >> dc.out\n"
    append s "echo \"qn_d0 \$&v(qn)\" >> dc.out\n"
    append s "echo \"i_d0 \$&i(vdd)\" >> dc.out\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

proc tran_deck {common stim ev vhi vlo} {
    set edge [dict get $stim edge_s]
    set d0 [dict get $ev d_initial]
    set ck0 [dict get $ev ck_initial]
    set dch [dict get $ev d_changes]
    set ckch [dict get $ev ck_changes]
    set s $common
    append s "* Fixed stimulus (flow/sim/sim_lib.tcl stimulus_default), CML levels.\n"
    append s [::wsd::sim::pwl_source VD d $d0 $dch $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VDN dn [expr {!$d0}] [::wsd::sim::invert_changes $dch] $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VCK ck $ck0 $ckch $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VCKN ckn [expr {!$ck0}] [::wsd::sim::invert_changes $ckch] $edge $vhi $vlo]\n
    append s ".control\n"
    append s [format "tran 1p %.6e 0 2p\n" [dict get $ev t_stop]]
    append s "let ckdiff = v(ck) - v(ckn)\nlet qdiff = v(q) - v(qn)\n"
    # Clock-to-Q from the rising differential clock crossing after a hold
    # phase in which D changed; the search starts a quarter period earlier,
    # where Q is still held, so the first Q crossing is the one the edge causes.
    set quarter [expr {[dict get $stim period_s] / 4.0}]
    foreach {kind dir} {rise RISE fall FALL} {
        set td [format %.6e [expr {[dict get $ev edges $kind] - $quarter}]]
        append s "meas tran tclkq_$kind TRIG ckdiff VAL=0 RISE=1 TD=$td TARG qdiff VAL=0 $dir=1 TD=$td\n"
    }
    set i 0
    foreach t [dict get $ev sample_times] {
        append s [format "meas tran s%d FIND qdiff AT=%.6e\n" $i $t]
        incr i
    }
    append s "echo \"tclkq_rise \$&tclkq_rise\" > tran.out\n"
    append s "echo \"tclkq_fall \$&tclkq_fall\" >> tran.out\n"
    for {set j 0} {$j < $i} {incr j} { append s "echo \"s$j \$&s$j\" >> tran.out\n" }
    append s "quit\n.endc\n.end\n"
    return $s
}

# Toggle bench at one frequency: the common part, the CML trapezoid sources
# of STIM and a measure of V(Q) - V(QN) at each of its sample instants,
# written to OUTFILE.
proc toggle_deck {common stim vhi vlo outfile} {
    set ev [::wsd::sim::stimulus_events $stim]
    set edge [dict get $stim edge_s]
    set d0 [dict get $ev d_initial]
    set dch [dict get $ev d_changes]
    set ckch [dict get $ev ck_changes]
    set s $common
    append s [format "* Toggle bench at %.6g GHz: D alternates every clock period; edges %.4g ps (period/10).\n" \
        [expr {1e-9 / [dict get $stim period_s]}] [expr {$edge * 1e12}]]
    append s [::wsd::sim::pwl_source VD d $d0 $dch $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VDN dn [expr {!$d0}] [::wsd::sim::invert_changes $dch] $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VCK ck [dict get $ev ck_initial] $ckch $edge $vhi $vlo]\n
    append s [::wsd::sim::pwl_source VCKN ckn [expr {![dict get $ev ck_initial]}] [::wsd::sim::invert_changes $ckch] $edge $vhi $vlo]\n
    append s ".control\n"
    # Time step a 200th of the period (a 400th moved the amplitude by 1e-4 of DC).
    set step [expr {[dict get $stim period_s] / 200.0}]
    append s [format "tran %.6e %.6e 0 %.6e\n" $step [dict get $ev t_stop] $step]
    append s "let qdiff = v(q) - v(qn)\n"
    set i 0
    foreach t [::wsd::sim::toggle_sample_times $stim] {
        append s [format "meas tran s%d FIND qdiff AT=%.9e\n" $i $t]
        incr i
    }
    append s "echo \"s0 \$&s0\" > $outfile\n"
    for {set j 1} {$j < $i} {incr j} { append s "echo \"s$j \$&s$j\" >> $outfile\n" }
    append s "quit\n.endc\n.end\n"
    return $s
}

# One run of the toggle search at frequency F: ngspice on its own deck, the
# model on the same stimulus, the verdict. Returns the verdict dict with the
# run's frequency, stimulus, sample times, sampled bits and voltages.
proc toggle_simulate {dir common vhi vlo model dc_diff f} {
    set name [format toggle_%02d [incr ::toggle_run]]
    set stim [::wsd::sim::toggle_stimulus $f]
    set times [::wsd::sim::toggle_sample_times $stim]
    write_file [file join $dir $name.sp] [toggle_deck $common $stim $vhi $vlo $name.out]
    run_ngspice $dir $name
    set names {}
    for {set i 0} {$i < [llength $times]} {incr i} { lappend names s$i }
    set vals [read_values [file join $dir $name.out] $names]
    set samples {}
    set vdiff {}
    foreach k $names {
        set v [dict get $vals $k]
        lappend samples [expr {$v > 0 ? 1 : 0}]
        lappend vdiff [format %.5f $v]
    }
    if {[catch {::wsd::sim::model_samples $model $stim $times [file join $dir model_$name]} expected]} {
        die "model on the toggle stimulus at $f Hz: $expected"
    }
    set r [::wsd::sim::toggle_verdict $samples $expected $vdiff $dc_diff]
    puts [format "latch_sim: toggle %s %.4f GHz: %s (%s)" $name [expr {$f / 1e9}] \
        [expr {[dict get $r pass] ? "pass" : "fail"}] [::wsd::sim::toggle_describe $r]]
    return [dict merge $r [dict create f_Hz $f stimulus $stim sample_times $times samples $samples \
        sample_vdiff_V $vdiff]]
}

# The part of a toggle run the results keep.
proc run_record {r} {
    set out {}
    foreach k {f_Hz stimulus sample_times samples sample_vdiff_V mismatches amplitude_V ratio} {
        set v [dict get $r $k]
        if {$k in {amplitude_V ratio}} { set v [format %.6g $v] }
        dict set out $k $v
    }
    return $out
}

# Runs ngspice on DIR/NAME.sp in DIR; fails on a non-zero exit, a timeout,
# or any error line in the log.
proc run_ngspice {dir name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout 300 ngspice -b $name.sp > $log 2>@1} msg]
    cd $here
    if {$rc} { die "ngspice on $dir/$name.sp failed ($msg); see $log" }
    set f [open $log r]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed!|no such variable|singular|timestep too small} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        die "ngspice on $dir/$name.sp reported: [join [lrange $bad 0 5] {; }]; see $log"
    }
}

# Reads "name value" lines written by the decks; every name must appear
# once with a finite number.
proc read_values {path names} {
    if {![file readable $path]} { die "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set vals {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set tok [regexp -all -inline {\S+} $line]
        set k [lindex $tok 0]
        if {[llength $tok] != 2} { die "$path: measure '$k' missing or unparsed: '$line'" }
        if {[dict exists $vals $k]} { die "$path: measure '$k' written twice" }
        dict set vals $k [lindex $tok 1]
    }
    foreach k $names {
        if {![dict exists $vals $k]} { die "$path: measure '$k' missing" }
        if {![::wsd::sim::is_number [dict get $vals $k]]} {
            die "$path: measure '$k' = '[dict get $vals $k]' is not a number"
        }
    }
    return $vals
}

if {[catch {main $opts} err]} {
    die $err
}
exit 0
