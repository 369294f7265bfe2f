# Shared pieces of the row cells' benches (whetstone-div specification, §3
# row cells, §8.3 "ngspice on a netlist with Magic parasitics matches the
# Verilog model at typ and slow"): flow/sim/row_bench.tcl and
# flow/sim/write_row_table.tcl. The bench a cell gets follows from its
# description's ports and devices (cells/<cell>/cell.tcl), never from its
# name:
#   logic    signal inputs and outputs, no input CLK: every input state
#            against the Verilog model, delays and output transitions
#   divider  one signal input CLK and signal outputs: divides by 2 at the
#            check frequency, and its maximum toggle rate
#   tie      devices, one signal output, no input: its DC level
#   decap    devices, no signal port: no DC path, and its capacitance
# A cell without a device has no bench. Each least/greatest pick is a proc
# of its own here, so that tests/row_sim.test can feed it made-up values.
# Reuses flow/sim/scl_lib.tcl (ngspice runs, limits, corners, netlist
# conversion, toggle-rate search, results files) without changing it.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $::wsd::root flow sim scl_lib.tcl]

namespace eval ::wsd::rowsim {
    # Logic bench. Inputs swing 0 / VDD of the corner with linear edges whose
    # 20-80 % time is edge_2080_s, the first input-transition index of §3
    # (0.0186 ns), so the 0-100 % ramp is edge_2080_s / 0.6. Each input
    # state is held hold_s (some ten times the slow corner's delay at the
    # rated load) and sampled sample_lead_s before the next change, when the
    # output has settled. step_s is the transient's largest time step.
    variable logic [dict create edge_2080_s 18.6e-12 hold_s 500e-12 sample_lead_s 20e-12 step_s 1e-12]
    # Divider bench. A full-swing CMOS clock (0 / VDD, edges as above but
    # never longer than a quarter period) starts low and rises at (m + 1/2) T;
    # warmup_periods are run before anything is read (the initial state in
    # silicon is unknown; near its limit the TSPC divider cell took more than 8
    # periods to leave its start-up state: with 8, typ failed at 5.55 and
    # 5.575 GHz between passes at 5.525 and 5.6 GHz, with 16 and 32 it
    # passed to 5.6 GHz and failed from 5.625 GHz). The output's waveform is then read over
    # count_periods + 1 periods: its crossings of VDD/2 give its phase
    # (divider_phase), and it is sampled count_periods times, once a period,
    # half a period after that phase, midway between its transitions, so a
    # clock-to-output delay near or beyond a period does not move the sample
    # onto an edge. A divide-by-2 toggles once a period, so crossings of the
    # same direction are two periods apart: each such spacing (and the
    # window's ends to the first and last crossing) within spacing_tol_T
    # periods of it. Rise and fall are taken apart because their delays
    # differ (duty cycle): consecutive crossings were measured 0.83 / 1.17 T
    # apart on the TSPC divider cell dividing correctly (typ, 5 GHz).
    # steps_per_period is the transient's largest step.
    # The maximum toggle rate (§3 version 3, toggle_verdict) by scl_lib's
    # fmax_search from the check frequency (which must pass) to toggle_hi_Hz
    # (which must fail) in toggle_steps bisections: resolution
    # (hi - lo) / 2^steps, 19.5 MHz; warmup_periods and count_periods as
    # the check's.
    # The model's clock edge (model_edge_verdict, delays_agree): the check
    # frequency and edge_check_ratio of it; the clock-to-output delays after
    # the model's changes agree within edge_check_tol_s (their spread on
    # the TSPC divider cell between 2 and 1 GHz: a few ps; the other edge
    # moves them by 250 ps).
    variable divider [dict create warmup_periods 16 count_periods 16 steps_per_period 100 \
        spacing_tol_T 0.1 toggle_hi_Hz 12e9 toggle_steps 9 edge_check_ratio 0.5 edge_check_tol_s 20e-12]
    # Decap bench: the small-signal capacitance VDD-VSS from AC runs,
    # C = -Im(I(VDD)) / (2 pi f) with a 1 V AC source: at ac_Hz, below the
    # frequency where the series resistance of the devices' channels cuts
    # it (the row's cross-coupled decaps: about 100 MHz), and at ac_hf_Hz,
    # the order of the clocks it decouples, reported beside it.
    variable decap [dict create ac_Hz 10e6 ac_hf_Hz 1e9]
    # Keys every results file holds; the rest depend on the bench.
    variable common_keys {cell corner netlist subckt bench vdd_V temp_C model verdict reason}
    variable bench_keys [dict create \
        logic {inputs outputs load_F input_edge_2080_s hold_s tolerance_V samples states sample_times_s
            model_samples sample_V worst_error_V worst_sample arcs} \
        divider {outputs load_F clock_edge_s check_Hz check_run amplitude_ratio_min spacing_tol_T clock_to_output
            model_edge fmax_Hz fmax_fail_Hz fmax_resolution_Hz fmax_search fmax_runs} \
        tie {outputs expected level_V expected_V error_V tolerance_V} \
        decap {supply_current_A leakage_max_A capacitance_F ac_Hz capacitance_hf_F ac_hf_Hz}]
}

proc ::wsd::rowsim::fail {msg} { ::wsd::sim::fail $msg }

# ---------------------------------------------------------------- the cell

# The cell's devices, flattened (its default sizing: row cells have no
# parameters).
proc ::wsd::rowsim::device_count {cell} {
    return [llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]]]
}

# Signal ports of CELL of DIRECTION (input, output), in description order.
proc ::wsd::rowsim::signal_ports {cell direction} {
    set out {}
    foreach p [::wsd::cell::ports $cell] {
        set i [::wsd::cell::port_info $cell $p]
        if {[dict get $i use] eq "signal" && [dict get $i direction] eq $direction} { lappend out $p }
    }
    return $out
}

# The one port of USE (power, ground) of CELL.
proc ::wsd::rowsim::supply_port {cell use} {
    set p [::wsd::cell::ports_of_use $cell $use]
    if {[llength $p] != 1} { fail "$cell has [llength $p] $use ports; the row bench needs one" }
    return [lindex $p 0]
}

# The bench of CELL from its ports and devices: logic, divider, tie or
# decap; an error naming why for a cell no bench fits.
proc ::wsd::rowsim::bench_kind {cell} {
    if {[::wsd::cell::kind $cell] ni {row_logic row_physical}} {
        fail "$cell is of kind [::wsd::cell::kind $cell], not a row cell"
    }
    if {[device_count $cell] == 0} { fail "$cell holds no device: it has no bench (its table gives its area only)" }
    supply_port $cell power
    supply_port $cell ground
    foreach p [::wsd::cell::ports $cell] {
        set i [::wsd::cell::port_info $cell $p]
        if {[dict get $i use] in {power ground}} continue
        if {[dict get $i use] ne "signal" || [dict get $i direction] eq "inout"} {
            fail "$cell port $p ([dict get $i direction] [dict get $i use]): no row bench drives it"
        }
    }
    set ins [signal_ports $cell input]
    set outs [signal_ports $cell output]
    if {"CLK" in $ins} {
        if {[llength $ins] != 1} { fail "$cell has a clock and data inputs ($ins): no row bench for it" }
        if {![llength $outs]} { fail "$cell has a clock and no output" }
        return divider
    }
    if {[llength $ins] && [llength $outs]} { return logic }
    if {[llength $ins]} { fail "$cell has inputs ($ins) and no output" }
    if {[llength $outs] == 1} { return tie }
    if {[llength $outs]} { fail "$cell has outputs $outs and no input: a tie cell has one" }
    return decap
}

# Net of the bench a port of CELL sits on: power vdd, ground 0, a signal
# its lower-case name.
proc ::wsd::rowsim::net {cell port} {
    switch -- [dict get [::wsd::cell::port_info $cell $port] use] {
        power { return vdd }
        ground { return 0 }
        default { return [string tolower $port] }
    }
}

# ---------------------------------------------------------------- netlist

# The extraction for the kit's models: .subckt SUBCKT with the cell's
# ports. Magic names the substrate node `sub` (capacitors only); in silicon
# the frame's taps tie the substrate to VSS, so each `sub` node token
# becomes the ground port before the conversion (no 1 TOhm float for it).
# Returns convert_netlist's dict plus substrate_tied 0|1.
proc ::wsd::rowsim::convert {text cell subckt} {
    set ground [supply_port $cell ground]
    set lines {}
    set tied 0
    foreach line [split [string map [list \r ""] $text] \n] {
        set t [string trim $line]
        if {$t ne "" && [string index $t 0] ni {. *}} {
            set n [regsub -all -nocase {(^|\s)sub(?=\s|$)} $line "\\1$ground" line]
            if {$n} { set tied 1 }
        }
        lappend lines $line
    }
    set conv [::wsd::sim::convert_netlist [join $lines \n] $subckt [::wsd::cell::ports $cell] $ground]
    dict set conv substrate_tied $tied
    return $conv
}

# ---------------------------------------------------------------- logic stimulus

# Input states of a logic bench over INPUTS (each state a list of bits in
# input order): from all zero, for each input in turn and each state of the
# others (counting up), the input low, high, low. Every combination occurs
# and every single-input change occurs in both directions with the others
# at every state, so each arc's delay can be measured.
proc ::wsd::rowsim::logic_states {inputs} {
    set n [llength $inputs]
    if {$n < 1 || $n > 6} { fail "logic bench: $n inputs (1 to 6 handled)" }
    set states [list [lrepeat $n 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set c 0} {$c < (1 << ($n - 1))} {incr c} {
            set base {}
            set bit 0
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $i} { lappend base 0; continue }
                lappend base [expr {($c >> $bit) & 1}]
                incr bit
            }
            foreach v {0 1 0} { lappend states [lreplace $base $i $i $v] }
        }
    }
    # Drop repeats of the same state (no change, nothing to see).
    set out {}
    foreach s $states {
        if {![llength $out] || [lindex $out end] ne $s} { lappend out $s }
    }
    return $out
}

# Times of the logic bench: state k starts at k*hold (its inputs' 50 %
# point) and is sampled at (k+1)*hold - lead. Returns {changes_s samples_s t_stop_s}.
proc ::wsd::rowsim::logic_times {nstates} {
    variable logic
    set hold [dict get $logic hold_s]
    set lead [dict get $logic sample_lead_s]
    set changes {}
    set samples {}
    for {set k 0} {$k < $nstates} {incr k} {
        lappend changes [format %.6g [expr {$k * $hold}]]
        lappend samples [format %.6g [expr {($k + 1) * $hold - $lead}]]
    }
    return [dict create changes_s $changes samples_s $samples t_stop_s [expr {$nstates * $hold}]]
}

# The 0-100 % ramp of an edge whose 20-80 % time is T2080.
proc ::wsd::rowsim::full_edge {t2080} { return [expr {$t2080 / 0.6}] }

# Events where one input alone changes and the model's output changes:
# {state K input NAME in_edge rise|fall output NAME out_edge rise|fall t_s T}.
proc ::wsd::rowsim::arc_events {inputs outputs states model_samples changes} {
    set ev {}
    for {set k 1} {$k < [llength $states]} {incr k} {
        set prev [lindex $states [expr {$k - 1}]]
        set cur [lindex $states $k]
        set diff {}
        foreach a $prev b $cur i $inputs { if {$a != $b} { lappend diff $i } }
        if {[llength $diff] != 1} continue
        set in [lindex $diff 0]
        set ii [lsearch -exact $inputs $in]
        set in_edge [expr {[lindex $cur $ii] ? "rise" : "fall"}]
        foreach o $outputs oa [lindex $model_samples [expr {$k - 1}]] ob [lindex $model_samples $k] {
            if {$oa == $ob} continue
            lappend ev [dict create state $k input $in in_edge $in_edge output $o \
                out_edge [expr {$ob ? "rise" : "fall"}] t_s [lindex $changes $k]]
        }
    }
    return $ev
}

# ---------------------------------------------------------------- Verilog model

# Testbench of the row model CELL, instantiated by position in the
# description's port order: INPUTS as regs starting at INIT ({port v}),
# EVENTS {{t_s statement} ...}, "SAMPLE i b ..." of OUTPUTS at each of
# SAMPLE_TIMES, then "TB_DONE". Times go to whole femtoseconds.
proc ::wsd::rowsim::model_tb {cell inputs init events sample_times outputs} {
    set nets {}
    foreach p [::wsd::cell::ports $cell] {
        switch -- [dict get [::wsd::cell::port_info $cell $p] use] {
            power { lappend nets vdd }
            ground { lappend nets vss }
            default { lappend nets [string tolower $p] }
        }
    }
    set i 0
    set fmt [join [lrepeat [llength $outputs] %b] " "]
    set args [join [lmap o $outputs {string tolower $o}] ", "]
    foreach t $sample_times {
        if {![::wsd::sim::is_number $t]} { fail "sample time '$t' is not a number" }
        lappend events [list $t "\$display(\"SAMPLE $i $fmt\", $args);"]
        incr i
    }
    set timed {}
    foreach e $events {
        lappend timed [list [expr {wide(round([lindex $e 0] * 1e15))}] [lindex $e 1]]
    }
    set timed [lsort -integer -index 0 $timed]
    set v "// Generated by flow/sim/row_lib.tcl from the row bench's stimulus.\n"
    append v "`timescale 1ps/1fs\nmodule tb;\n"
    if {[llength $inputs]} { append v "  reg [join [lmap p $inputs {string tolower $p}] {, }];\n" }
    if {[llength $outputs]} { append v "  wire [join [lmap o $outputs {string tolower $o}] {, }];\n" }
    append v "  supply1 vdd;\n  supply0 vss;\n"
    append v "  $cell dut ([join $nets {, }]);\n"
    append v "  initial begin\n"
    foreach {p b} $init { append v "    [string tolower $p] = 1'b$b;\n" }
    set now 0
    foreach e $timed {
        lassign $e fs stmt
        if {$fs < 0} { fail "model event at negative time" }
        if {$fs > $now} { append v [format "    #%.3f;\n" [expr {($fs - $now) / 1000.0}]] }
        set now $fs
        append v "    $stmt\n"
    }
    append v "    \$display(\"TB_DONE\");\n    \$finish;\n  end\nendmodule\n"
    return $v
}

# Compiles and runs TB with the model file MODEL in folder DIR (kept, for
# reading). Returns the samples, each a list of NOUT bits; an error names
# a missing tool or model, a model that does not compile, an unknown ('x'
# or 'z') output.
proc ::wsd::rowsim::run_model {model tb nsamples nout dir} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    if {![file readable $model]} { fail "Verilog model missing: $model" }
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir tb.v] w]; puts -nonewline $f $tb; close $f
    if {[catch {exec iverilog -g2012 -o [file join $dir tb.vvp] [file join $dir tb.v] [file normalize $model] 2>@1} out]} {
        fail "the Verilog model $model does not compile with the bench (iverilog: [string trim $out])"
    }
    if {[catch {exec vvp -n [file join $dir tb.vvp] 2>@1} out]} { fail "vvp failed on the model: [string trim $out]" }
    set f [open [file join $dir vvp.log] w]; puts -nonewline $f $out; close $f
    set got {}
    set done 0
    foreach line [split $out \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[lindex $tok 0] eq "SAMPLE"} {
            set i [lindex $tok 1]
            set bits [lrange $tok 2 end]
            if {$i != [llength $got]} { fail "model sample $i out of order" }
            if {[llength $bits] != $nout} { fail "model sample $i has [llength $bits] outputs, not $nout" }
            foreach b $bits {
                if {$b ni {0 1}} { fail "the model's output is '$b' (not 0 or 1) at sample $i: [string trim $line]" }
            }
            lappend got $bits
        } elseif {$line eq "TB_DONE"} {
            set done 1
        }
    }
    if {!$done} { fail "the model's testbench did not finish: [string range $out 0 300]" }
    if {[llength $got] != $nsamples} { fail "the model gave [llength $got] samples for $nsamples sample times" }
    return $got
}

# ---------------------------------------------------------------- picks and verdicts

# Worst sample error of a logic run: VOLTS and EXPECTED are lists (one per
# sample) of lists (one per output) of volts and model bits; the error is
# |V - bit * VDD|. Returns {error_V E sample K output_index J} of the
# greatest error (the first one on a tie).
proc ::wsd::rowsim::worst_error {volts expected vdd} {
    if {[llength $volts] != [llength $expected] || ![llength $volts]} {
        fail "[llength $volts] sampled states for [llength $expected] model states"
    }
    set worst ""
    set k 0
    foreach vs $volts es $expected {
        if {[llength $vs] != [llength $es]} { fail "sample $k: [llength $vs] voltages for [llength $es] outputs" }
        set j 0
        foreach v $vs e $es {
            if {![::wsd::sim::is_number $v]} { fail "sample $k: '$v' is not a number" }
            if {$e ni {0 1}} { fail "sample $k: model bit '$e' is not 0 or 1" }
            set err [expr {abs($v - $e * $vdd)}]
            if {$worst eq "" || $err > [dict get $worst error_V]} {
                set worst [dict create error_V $err sample $k output_index $j]
            }
            incr j
        }
        incr k
    }
    return $worst
}

# Verdict of a logic run: worst_error's dict with pass 1 when that error is
# at most TOL_V.
proc ::wsd::rowsim::logic_verdict {volts expected vdd tol} {
    set w [worst_error $volts $expected $vdd]
    dict set w pass [expr {[dict get $w error_V] <= $tol}]
    return $w
}

# Least and greatest of a list of numbers: {min X max Y}.
proc ::wsd::rowsim::span {values} {
    if {![llength $values]} { fail "no values to pick from" }
    set lo ""
    set hi ""
    foreach v $values {
        if {![::wsd::sim::is_number $v]} { fail "'$v' is not a number" }
        if {$lo eq "" || $v < $lo} { set lo $v }
        if {$hi eq "" || $v > $hi} { set hi $v }
    }
    return [dict create min $lo max $hi]
}

# Arcs of a logic run from its measured events (arc_events' dicts with
# delay_s and transition_s): one per input, output and output edge, with the
# least and greatest delay and transition over the events (the others'
# states), in the order first met.
proc ::wsd::rowsim::arcs {events} {
    set groups {}
    foreach e $events {
        set key [list [dict get $e input] [dict get $e output] [dict get $e out_edge]]
        dict lappend groups $key $e
    }
    set out {}
    dict for {key evs} $groups {
        lassign $key in o edge
        set d [span [lmap e $evs {dict get $e delay_s}]]
        set t [span [lmap e $evs {dict get $e transition_s}]]
        lappend out [dict create input $in output $o out_edge $edge events [llength $evs] \
            delay_min_s [dict get $d min] delay_max_s [dict get $d max] \
            transition_min_s [dict get $t min] transition_max_s [dict get $t max]]
    }
    return $out
}

# Output amplitude of a divider run: for each output, the least difference
# between consecutive samples (a sampled high against the following low or
# the reverse), and the least over the outputs. VOLTS: one list of sample
# voltages per output.
proc ::wsd::rowsim::divider_amplitude {volts} {
    set amp ""
    foreach vs $volts {
        if {[llength $vs] < 2} { fail "divider run with [llength $vs] samples of an output" }
        for {set k 1} {$k < [llength $vs]} {incr k} {
            set a [lindex $vs [expr {$k - 1}]]
            set b [lindex $vs $k]
            foreach x [list $a $b] { if {![::wsd::sim::is_number $x]} { fail "output sample '$x' is not a number" } }
            set d [expr {abs($b - $a)}]
            if {$amp eq "" || $d < $amp} { set amp $d }
        }
    }
    if {$amp eq ""} { fail "divider run without outputs" }
    return $amp
}

# Verdict of one divider run: every sampled bit (per output, one list each)
# equals the model's and the amplitude is at least RATIO_MIN of VDD.
# Returns {pass 0|1 mismatches N amplitude_V A ratio R}.
proc ::wsd::rowsim::divider_verdict {bits expected volts vdd ratio_min} {
    if {[llength $bits] != [llength $expected] || [llength $bits] != [llength $volts]} {
        fail "divider verdict: [llength $bits] outputs sampled, [llength $expected] modelled, [llength $volts] measured"
    }
    set mism 0
    foreach bs $bits es $expected {
        if {[llength $bs] != [llength $es]} { fail "divider verdict: [llength $bs] samples for [llength $es] model bits" }
        foreach b $bs e $es { if {$b != $e} { incr mism } }
    }
    set amp [divider_amplitude $volts]
    set ratio [expr {$amp / double($vdd)}]
    return [dict create pass [expr {$mism == 0 && $ratio >= $ratio_min}] mismatches $mism amplitude_V $amp ratio $ratio]
}

# Divider timing at F: {period_s edge_s clock_td_s clock_pw_s first_edge_s
# first_period from_s model_times t_stop_s}. The clock's 50 % crossings:
# rising at (m + 1/2) T (first_edge_s is m = 0), falling at (m + 1) T. The
# output is read from from_s (after warmup_periods) to t_stop_s, count_periods
# + 1 periods; its samples fall in periods first_period .. first_period +
# count_periods - 1 (divider_sample_times). The model, whose output changes
# at the rising edge itself, is sampled once a period an edge time before
# each rising edge (model_times); both sample sequences step one period at
# a time and the model is aligned to the first circuit sample. EDGE_S, when
# given, is the clock's 0-100 % edge (the toggle rate's, toggle_edge);
# otherwise the logic bench's edge, never longer than a quarter period.
proc ::wsd::rowsim::divider_times {f {edge_s ""}} {
    variable logic
    variable divider
    if {![::wsd::sim::is_number $f] || $f <= 0} { fail "divider frequency '$f' is not a positive number" }
    set T [expr {1.0 / $f}]
    set e [expr {min([full_edge [dict get $logic edge_2080_s]], $T / 4.0)}]
    if {$edge_s ne ""} {
        if {![::wsd::sim::is_number $edge_s] || $edge_s <= 0 || $edge_s > $T / 2.0} {
            fail "divider clock edge '$edge_s' s is not in (0, T/2]"
        }
        set e $edge_s
    }
    set warm [dict get $divider warmup_periods]
    set n [dict get $divider count_periods]
    set times {}
    for {set m $warm} {$m < $warm + $n} {incr m} {
        lappend times [format %.10g [expr {($m + 0.5) * $T - $e}]]
    }
    return [dict create period_s $T edge_s $e clock_td_s [expr {0.5 * $T - $e / 2.0}] \
        clock_pw_s [expr {0.5 * $T - $e}] first_edge_s [expr {0.5 * $T}] first_period $warm \
        from_s [expr {$warm * $T}] model_times $times t_stop_s [expr {($warm + $n + 1) * $T}]]
}

# The waveform reader and interpolation are scl_lib's (shared with the SCL
# benches).
interp alias {} ::wsd::rowsim::read_wave {} ::wsd::sim::read_wave
interp alias {} ::wsd::rowsim::wave_at {} ::wsd::sim::wave_at

# Crossings of LEVEL by the waveform VALUES over TIMES within FROM .. TO:
# {{t rise|fall} ...} in time order, t linear between the points either
# side (a point at LEVEL counts as below it).
proc ::wsd::rowsim::crossings {times values level from to} {
    if {[llength $times] != [llength $values]} { fail "[llength $times] times for [llength $values] values" }
    set out {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {($a > $level) == ($b > $level)} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set t [expr {$t0 + ($level - $a) * ($t1 - $t0) / double($b - $a)}]
        if {$t < $from || $t > $to} continue
        lappend out [list $t [expr {$b > $level ? "rise" : "fall"}]]
    }
    return $out
}

# X modulo M in 0 .. M.
proc ::wsd::rowsim::wrap {x m} {
    set r [expr {fmod($x, $m)}]
    if {$r < 0} { set r [expr {$r + $m}] }
    # A tiny negative X rounds to M itself.
    if {$r >= $m} { set r 0.0 }
    return $r
}

# The phase of a divide-by-2's output from its crossings of VDD/2
# (CROSSINGS {{t rise|fall} ...} in time order, all within FROM .. TO) on a
# clock of period T whose rising 50 % points are EDGE + m T.
# It divides when it crosses both ways, each crossing two periods after the
# previous one of its direction within TOL periods, and the first and last
# crossing of each direction lie within (2 + TOL) periods of FROM and TO:
# it toggles once a period over the whole window. Rise and fall are apart
# since their delays differ. Returns a dict:
#   divides 0|1, why (empty when it divides), crossings, rises, falls,
#   spacing_min_s, spacing_max_s: least and greatest spacing of consecutive
#       crossings of a direction ("" with none),
# and, when it divides,
#   rise_offset_s, fall_offset_s: each direction's mean time after a rising
#       clock edge, modulo T (the clock-to-output delay when it is below T)
#   offset_s: the transitions' mean offset, modulo T
#   sample_offset_s: offset_s + T/2 modulo T, the middle between a
#       transition and the next, where the output is sampled
proc ::wsd::rowsim::divider_phase {crossings T edge from to tol} {
    foreach x [list $T $edge $from $to $tol] { if {![::wsd::sim::is_number $x]} { fail "divider phase: '$x' is not a number" } }
    if {$T <= 0 || $to <= $from || $tol < 0} { fail "divider phase: period $T, window $from .. $to, tolerance $tol" }
    set times {rise {} fall {}}
    set prev ""
    foreach c $crossings {
        lassign $c t dir
        if {![::wsd::sim::is_number $t] || $dir ni {rise fall} || [llength $c] != 2} { fail "divider phase: crossing '$c' is not {t rise|fall}" }
        if {$t < $from || $t > $to} { fail "divider phase: crossing at $t s outside the window $from .. $to s" }
        if {$prev ne "" && $t < $prev} { fail "divider phase: crossings out of time order" }
        set prev $t
        dict lappend times $dir $t
    }
    set r [dict create divides 0 why "" crossings [llength $crossings] rises [llength [dict get $times rise]] \
        falls [llength [dict get $times fall]] spacing_min_s "" spacing_max_s ""]
    set gaps {}
    set bad ""
    foreach dir {rise fall} {
        set ts [dict get $times $dir]
        if {![llength $ts]} continue
        for {set k 1} {$k < [llength $ts]} {incr k} {
            set g [expr {[lindex $ts $k] - [lindex $ts [expr {$k - 1}]]}]
            lappend gaps $g
            if {$bad eq "" && abs($g - 2.0 * $T) > $tol * $T} {
                set bad [format "%s crossings %.4g and %.4g ns are %.3f periods apart, not 2 +- %.3g" $dir \
                    [expr {[lindex $ts [expr {$k - 1}]] * 1e9}] [expr {[lindex $ts $k] * 1e9}] [expr {$g / $T}] $tol]
            }
        }
        foreach {what g} [list "the window's start to the first $dir crossing" [expr {[lindex $ts 0] - $from}] \
                "the last $dir crossing to the window's end" [expr {$to - [lindex $ts end]}]] {
            if {$bad eq "" && $g > (2.0 + $tol) * $T} {
                set bad [format "%s is %.3f periods, more than 2 + %.3g: it stops toggling" $what [expr {$g / $T}] $tol]
            }
        }
    }
    if {[llength $gaps]} {
        set sp [span $gaps]
        dict set r spacing_min_s [dict get $sp min]
        dict set r spacing_max_s [dict get $sp max]
    }
    if {![llength $crossings]} {
        dict set r why "the output does not cross VDD/2 after settling"
        return $r
    }
    foreach {dir other} {rise fall fall rise} {
        if {![llength [dict get $times $dir]]} {
            dict set r why "the output crosses VDD/2 only as a $other ([llength $crossings] time(s)) after settling"
            return $r
        }
    }
    if {$bad ne ""} {
        dict set r why $bad
        return $r
    }
    # Each direction's phase: the mean of its crossings less whole output
    # periods (2 T), i.e. the intercept of the line of slope 2 T through them.
    foreach dir {rise fall} {
        set ts [dict get $times $dir]
        set sum 0.0
        set k 0
        foreach t $ts { set sum [expr {$sum + $t - 2.0 * $k * $T}]; incr k }
        set ph($dir) [expr {$sum / $k}]
    }
    # The output is high from a rise to the next fall and low from there to
    # the next rise; the middle of the high stretch is half of that later
    # (the low stretch's middle is T after it).
    set high [wrap [expr {$ph(fall) - $ph(rise)}] [expr {2.0 * $T}]]
    set mid [expr {$ph(rise) + 0.5 * $high}]
    set sample [wrap [expr {$mid - $edge}] $T]
    dict set r divides 1
    dict set r rise_offset_s [wrap [expr {$ph(rise) - $edge}] $T]
    dict set r fall_offset_s [wrap [expr {$ph(fall) - $edge}] $T]
    dict set r offset_s [wrap [expr {$sample - 0.5 * $T}] $T]
    dict set r sample_offset_s $sample
    return $r
}

# The output's sample times: COUNT, one a period from period FIRST (clock
# rising at EDGE + m T), each SAMPLE_OFFSET after its period's rising edge.
proc ::wsd::rowsim::divider_sample_times {T edge first count sample_offset} {
    set out {}
    for {set m $first} {$m < $first + $count} {incr m} {
        lappend out [expr {$edge + $m * $T + $sample_offset}]
    }
    return $out
}

# Model events of the divider's clock at F until T_STOP: {{t stmt} ...}.
proc ::wsd::rowsim::divider_clock_events {clk f t_stop} {
    set T [expr {1.0 / $f}]
    set out {}
    set c [string tolower $clk]
    for {set m 0} {($m + 0.5) * $T < $t_stop} {incr m} {
        lappend out [list [expr {($m + 0.5) * $T}] "$c = 1'b1;"]
        if {($m + 1) * $T < $t_stop} { lappend out [list [expr {($m + 1) * $T}] "$c = 1'b0;"] }
    }
    return $out
}

# ---- The divider against its model's clock edge (§8.3: the extracted cell
# matches its Verilog model). A divide-by-2's output is periodic, so a
# model toggling on the other clock edge, started in the circuit's state,
# also toggles once a period: the sampled comparison alone cannot tell
# them apart. The model runs with samples just before every clock edge,
# rising and falling, so its changes are located at an edge; the circuit
# must cross VDD/2 once, in the model's direction, between each model
# change and the next, and the delay from the model's change to that
# crossing is the clock-to-output delay. Run at two clock frequencies
# (row_div_check_Hz and edge_check_ratio of it), that delay is the same
# when the model acts on the edge the circuit acts on; on the other edge it
# moves by the change of the half period (250 ps between 2 and 1 GHz).

# The clock's edges from FROM to TO at F (rising at (m + 1/2) T, falling at
# (m + 1) T): {{t rise|fall} ...} in time order.
proc ::wsd::rowsim::clock_edges {f from to} {
    if {![::wsd::sim::is_number $f] || $f <= 0} { fail "clock frequency '$f' is not a positive number" }
    set T [expr {1.0 / $f}]
    set out {}
    for {set k [expr {int(floor(2.0 * $from / $T))}]} {0.5 * $k * $T <= $to} {incr k} {
        set t [expr {0.5 * $k * $T}]
        if {$t < $from || $k == 0} continue
        lappend out [list $t [expr {$k % 2 ? "rise" : "fall"}]]
    }
    return $out
}

# The model's changes from its SAMPLES (one bit each, sample k taken just
# before edge k of EDGES, and one more after the last edge): {{t dir edge}
# ...}, t the edge's time, dir the model output's direction, edge the
# clock edge's kind.
proc ::wsd::rowsim::model_changes {edges samples} {
    if {[llength $samples] != [llength $edges] + 1} {
        fail "[llength $samples] model samples for [llength $edges] clock edges (one more is needed)"
    }
    set out {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set a [lindex $samples $k]
        set b [lindex $samples [expr {$k + 1}]]
        foreach x [list $a $b] { if {$x ni {0 1}} { fail "model sample '$x' is not 0 or 1" } }
        if {$a != $b} {
            lappend out [list [lindex $edges $k 0] [expr {$b ? "rise" : "fall"}] [lindex $edges $k 1]]
        }
    }
    return $out
}

# The circuit's CROSSINGS ({{t rise|fall} ...}) against the model's CHANGES
# (model_changes): between each change and the next exactly one crossing,
# in the change's direction (the stretch after the last change is not
# judged: it may end before the output's delay). Returns {pass 0|1 why W
# windows N delays {{dir edge delay_s} ...}}.
proc ::wsd::rowsim::model_edge_verdict {crossings changes} {
    if {[llength $changes] < 3} {
        return [dict create pass 0 why "the model changes [llength $changes] time(s) in the window: too few to judge" windows 0 delays {}]
    }
    set why ""
    set delays {}
    set k 0
    for {set i 0} {$i < [llength $changes] - 1} {incr i} {
        lassign [lindex $changes $i] a dir edge
        set b [lindex $changes [expr {$i + 1}] 0]
        set here {}
        while {$k < [llength $crossings] && [lindex $crossings $k 0] < $b} {
            if {[lindex $crossings $k 0] >= $a} { lappend here [lindex $crossings $k] }
            incr k
        }
        if {[llength $here] != 1 || [lindex $here 0 1] ne $dir} {
            if {$why eq ""} {
                set why [format "between the model's change at %.4f ns (%s, at a %s clock edge) and its next the output crosses VDD/2 %s" \
                    [expr {$a * 1e9}] $dir $edge [expr {[llength $here] ? "[llength $here] time(s) ([join [lmap c $here {lindex $c 1}] {, }])" : "not at all"}]]
            }
            continue
        }
        lappend delays [list $dir $edge [expr {[lindex $here 0 0] - $a}]]
    }
    return [dict create pass [expr {$why eq ""}] why $why windows [expr {[llength $changes] - 1}] delays $delays]
}

# Mean delay per output direction of DELAYS ({{dir edge delay_s} ...}):
# {rise_s R fall_s F edges {the clock edges the model changed on}}; a
# direction without a delay is "".
proc ::wsd::rowsim::mean_delays {delays} {
    set sum [dict create rise 0.0 fall 0.0]
    set n [dict create rise 0 fall 0]
    set edges {}
    foreach d $delays {
        lassign $d dir edge t
        dict set sum $dir [expr {[dict get $sum $dir] + $t}]
        dict incr n $dir
        if {$edge ni $edges} { lappend edges $edge }
    }
    set out [dict create edges [lsort $edges]]
    foreach dir {rise fall} {
        dict set out ${dir}_s [expr {[dict get $n $dir] ? [dict get $sum $dir] / [dict get $n $dir] : ""}]
    }
    return $out
}

# Do the clock-to-output delays A and B (mean_delays at two frequencies)
# agree: each direction within TOL_S, both directions present? Returns
# {pass 0|1 why W}.
proc ::wsd::rowsim::delays_agree {a b tol_s} {
    foreach dir {rise fall} {
        set x [dict get $a ${dir}_s]
        set y [dict get $b ${dir}_s]
        if {$x eq "" || $y eq ""} { return [dict create pass 0 why "no output $dir to time at one of the frequencies"] }
        if {abs($x - $y) > $tol_s} {
            return [dict create pass 0 why [format "the delay from the model's change to the output's %s is %.1f ps at one frequency and %.1f ps at the other (more than %.1f ps apart): the model changes on another clock edge than the circuit" \
                $dir [expr {$x * 1e12}] [expr {$y * 1e12}] [expr {$tol_s * 1e12}]]]
        }
    }
    return [dict create pass 1 why ""]
}

# ---- Maximum toggle rate of a divide-by-2 row cell (whetstone-div
# specification, §3, version 3): the highest clock frequency at which, in
# every checked clock period, Q has exactly one 50 % crossing, the
# directions alternate, and Q reaches at least 90 % of VDD after a rise and
# at most 10 % after a fall before the next rising clock edge, with 10 fF
# on Q and clock edges of 10 % of the period (20-80 %). The values are
# row_toggle of config/limits.tcl; the search's bounds are the divider
# bench's (toggle_hi_Hz, toggle_steps).

# The clock's 0-100 % edge at F for a 20-80 % time of FRAC2080 periods.
proc ::wsd::rowsim::toggle_edge {f frac2080} {
    foreach x [list $f $frac2080] {
        if {![::wsd::sim::is_number $x] || $x <= 0} { fail "toggle edge: '$x' is not a positive number" }
    }
    return [full_edge [expr {$frac2080 / double($f)}]]
}

# Verdict of the §3 toggle rate on one output's waveform (TIMES, VALUES) at
# supply VDD: COUNT clock periods from period FIRST, each from one rising
# clock 50 % point (EDGE + m T) to the next. LEVELS is row_toggle
# (crossing_vdd, high_vdd, low_vdd as fractions of VDD). A period passes
# with exactly one crossing of the crossing level in it and, after a rise,
# a peak of at least high_vdd before the period ends (after a fall, a
# trough of at most low_vdd); the period's end value counts. With one
# crossing in every period and the periods side by side, the directions
# alternate of themselves (a continuous waveform crosses a level up and
# down in turn). Returns a dict:
#   pass 0|1, why (the first failing period, empty on a pass), periods,
#   crossings (in the checked periods), rises, falls,
#   high_min_vdd: the least peak after a rise, as a fraction of VDD
#   low_max_vdd: the greatest trough after a fall ("" where none)
proc ::wsd::rowsim::toggle_verdict {times values vdd T edge first count levels} {
    foreach x [list $vdd $T $edge] { if {![::wsd::sim::is_number $x]} { fail "toggle verdict: '$x' is not a number" } }
    if {$vdd <= 0 || $T <= 0} { fail "toggle verdict: VDD $vdd V, period $T s" }
    if {![string is integer -strict $first] || ![string is integer -strict $count] || $count < 1 || $first < 0} {
        fail "toggle verdict: periods from '$first', count '$count'"
    }
    foreach k {crossing_vdd high_vdd low_vdd} {
        if {![dict exists $levels $k] || ![::wsd::sim::is_number [dict get $levels $k]]} { fail "toggle verdict: level $k missing or not a number" }
    }
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} { fail "toggle verdict: waveform of $n times and [llength $values] values" }
    set start [expr {$edge + $first * $T}]
    set stop [expr {$edge + ($first + $count) * $T}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-11)} {
        fail [format "toggle verdict: the checked periods %.6g .. %.6g s lie outside the waveform (%.6g .. %.6g s)" \
            $start $stop [lindex $times 0] [lindex $times end]]
    }
    set stop [expr {min($stop, [lindex $times end])}]
    set mid [expr {[dict get $levels crossing_vdd] * $vdd}]
    set hi [expr {[dict get $levels high_vdd] * $vdd}]
    set lo [expr {[dict get $levels low_vdd] * $vdd}]
    set cross [crossings $times $values $mid $start $stop]
    set r [dict create pass 0 why "" periods $count crossings [llength $cross] rises 0 falls 0 high_min_vdd "" low_max_vdd ""]
    set why ""
    set k 0
    for {set m 0} {$m < $count} {incr m} {
        set a [expr {$start + $m * $T}]
        set b [expr {min($start + ($m + 1) * $T, $stop)}]
        set here {}
        while {$k < [llength $cross] && [lindex $cross $k 0] < $b} { lappend here [lindex $cross $k]; incr k }
        # The last period owns a crossing at its very end.
        if {$m == $count - 1} { while {$k < [llength $cross]} { lappend here [lindex $cross $k]; incr k } }
        set tag [format "period %d of %d (%.4f .. %.4f ns)" [expr {$m + 1}] $count [expr {$a * 1e9}] [expr {$b * 1e9}]]
        if {[llength $here] != 1} {
            if {$why eq ""} {
                set why [format "%s: %d crossings of %.0f %% of VDD, not 1" $tag [llength $here] [expr {100.0 * [dict get $levels crossing_vdd]}]]
            }
            continue
        }
        lassign [lindex $here 0] tc dir
        # The extreme after the crossing: every point in (tc, b) and the
        # value at b itself.
        set ext [wave_at $times $values $b]
        foreach t $times v $values {
            if {$t <= $tc} continue
            if {$t >= $b} break
            if {$dir eq "rise" ? $v > $ext : $v < $ext} { set ext $v }
        }
        set frac [expr {$ext / double($vdd)}]
        if {$dir eq "rise"} {
            dict incr r rises
            if {[dict get $r high_min_vdd] eq "" || $frac < [dict get $r high_min_vdd]} { dict set r high_min_vdd $frac }
            if {$why eq "" && $ext < $hi} {
                set why [format "%s: Q rises but reaches %.1f %% of VDD before the next rising clock edge, not %.0f %%" \
                    $tag [expr {100.0 * $frac}] [expr {100.0 * [dict get $levels high_vdd]}]]
            }
        } else {
            dict incr r falls
            if {[dict get $r low_max_vdd] eq "" || $frac > [dict get $r low_max_vdd]} { dict set r low_max_vdd $frac }
            if {$why eq "" && $ext > $lo} {
                set why [format "%s: Q falls but stays at %.1f %% of VDD before the next rising clock edge, above %.0f %%" \
                    $tag [expr {100.0 * $frac}] [expr {100.0 * [dict get $levels low_vdd]}]]
            }
        }
    }
    dict set r why $why
    dict set r pass [expr {$why eq ""}]
    return $r
}

# Level of a tie cell: {level_V V expected_V E error_V |V - E| pass 0|1}
# against TOL_V.
proc ::wsd::rowsim::tie_verdict {level expected vdd tol} {
    if {![::wsd::sim::is_number $level]} { fail "tie level '$level' is not a number" }
    if {$expected ni {0 1}} { fail "tie model level '$expected' is not 0 or 1" }
    set ev [expr {$expected * $vdd}]
    set err [expr {abs($level - $ev)}]
    return [dict create level_V $level expected_V $ev error_V $err pass [expr {$err <= $tol}]]
}

# Verdict of a decap's DC run: {pass 0|1 why TEXT}; the supply current I
# must not exceed IMAX (no DC path) and the capacitance C must be positive.
proc ::wsd::rowsim::decap_verdict {i c imax} {
    foreach x [list $i $c $imax] { if {![::wsd::sim::is_number $x]} { fail "decap figure '$x' is not a number" } }
    if {$i > $imax} { return [dict create pass 0 why dc_path] }
    if {$c <= 0} { return [dict create pass 0 why capacitance] }
    return [dict create pass 1 why ""]
}

# ---------------------------------------------------------------- targets

# A project target of config/targets.tcl (read fresh), with its source.
proc ::wsd::rowsim::target {key} {
    set t [::wsd::sim::load_targets]
    if {![dict exists $t $key]} { fail "config/targets.tcl has no $key" }
    set v [dict get $t $key]
    if {![::wsd::sim::is_number $v]} { fail "config/targets.tcl: $key '$v' is not a number" }
    return $v
}

# ---------------------------------------------------------------- results

# Reads a row results file as data (never sourced) and checks its form.
proc ::wsd::rowsim::read_results {path} {
    variable common_keys
    variable bench_keys
    set text [::wsd::sim::read_dict $path "results file"]
    set missing {}
    foreach k $common_keys { if {![dict exists $text $k]} { lappend missing $k } }
    if {[llength $missing]} { fail "$path: missing key(s): $missing" }
    set b [dict get $text bench]
    if {![dict exists $bench_keys $b]} { fail "$path: unknown bench '$b'" }
    if {[dict get $text verdict] ni {pass fail}} { fail "$path: verdict '[dict get $text verdict]' is not pass or fail" }
    # A failed run may end before its figures; a pass holds them all.
    if {[dict get $text verdict] eq "fail"} { return $text }
    foreach k [dict get $bench_keys $b] { if {![dict exists $text $k]} { lappend missing $k } }
    if {[llength $missing]} { fail "$path: missing key(s) of a $b bench: $missing" }
    foreach k [concat [dict keys $text *_V] [dict keys $text *_s] [dict keys $text *_Hz] \
            [dict keys $text *_F] [dict keys $text *_A] [dict keys $text *_C]] {
        if {$k in {sample_V sample_times_s}} continue
        if {![::wsd::sim::is_number [dict get $text $k]]} { fail "$path: $k '[dict get $text $k]' is not a number" }
    }
    return $text
}
