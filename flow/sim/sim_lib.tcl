# Shared pieces of the wsd_scl_latch simulation flow (latch_sim.tcl,
# check_latch.tcl, write_table.tcl): bench constants, the stimulus that both
# ngspice and the Verilog model see, netlist conversion for the kit's ngspice
# models, and the reader of results files.
# Limits and corners come from config/limits.tcl only
# (whetstone-div specification, §2 and §4).

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}

namespace eval ::wsd::sim {
    variable cell wsd_scl_latch
    # Fixed port order of every view of the cell.
    variable ports {D DN CK CKN Q QN VBIAS VDD VSS}

    # The bench's rated load: one capacitor of this value from each of Q and
    # QN to VSS (whetstone-div specification, §4: inputs driven "into the
    # cell's rated load"). This is the only place that states it.
    variable rated_load_F 10e-15

    # Default tail bias current fed into the diode-connected replica.
    variable default_ib_A 300e-6

    # Tail size of the hand schematic (cells/wsd_scl_latch/wsd_scl_latch.cdl),
    # used for the bias replica only when the netlist has no top-level MOS
    # device whose gate is VBIAS (e.g. a hierarchical extraction).
    variable tail_fallback {w 16e-6 l 0.5e-6 ng 2}

    # Kit devices the benches know, with their terminal counts. The kit's
    # ngspice models define them as subcircuits, so they must be X calls.
    variable kit_devices {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}

    # Keys every results file must hold, and the ones that must be numbers.
    variable required_keys {corner netlist swing_V swing_q_V swing_qn_V supply_A
        tclkq_rise_s tclkq_fall_s samples sample_times stimulus
        fmax_Hz fmax_fail_Hz fmax_amplitude_ratio fmax_resolution_Hz fmax_search
        dc_levels_V fmax_pass_run fmax_fail_run}
    variable number_keys {swing_V swing_q_V swing_qn_V supply_A tclkq_rise_s tclkq_fall_s
        fmax_Hz fmax_fail_Hz fmax_amplitude_ratio fmax_resolution_Hz}

    # One stimulus description, expanded by stimulus_events for both the
    # ngspice sources and the Verilog testbench. D holds bit k from the middle
    # of phase k-1 to the middle of phase k (a phase is half a clock period);
    # CK is high (transparent) in even phases, low (hold) in odd ones, so every
    # odd phase sees D change while the latch must hold. The bits are a PRBS5
    # (x^5+x^3+1) run; 33 bits give 16 clock periods.
    variable stimulus_default [dict create \
        period_s 1e-9 \
        edge_s 20e-12 \
        sample_lead_s 50e-12 \
        d_bits {1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0} \
    ]

    # Maximum toggle rate (whetstone-div specification, §4: "the highest
    # input frequency at which the cell divides (or follows) correctly over a
    # fixed count of cycles with the differential output amplitude >= 50 % of
    # its DC value"). For the latch: clock at f, D alternating every clock
    # period and changing in the middle of the hold phase (where a divider's
    # master sees its D change), so Q is a square wave at f/2.
    #   lo_Hz hi_Hz steps   bisection between fixed bounds in a fixed count
    #                       of steps: resolution (hi - lo) / 2^steps, 9.52 MHz.
    #                       The lower bound must pass, the upper one fail.
    #   warmup_periods      clock periods run before the first sample: the
    #                       held amplitude near fmax settles from the DC start
    #                       within about 12 periods (with 4, the first samples
    #                       still carried the start: fmax 3 % lower, and
    #                       dependent on D's phase).
    #   count_periods       periods sampled after them, one sample each.
    #   edge_per_period     inputs are CML trapezoids (fast-edged square
    #                       waves, not sines) whose linear 0-100 % edges take
    #                       this fraction of the clock period.
    #   lead_per_period     each sample lies this fraction of a period before
    #                       a rising clock crossing: at the end of the hold
    #                       phase, before the clock's edge begins (it starts
    #                       edge/2 = 0.05 periods before the crossing), where a
    #                       following latch (a divider's slave) takes the
    #                       output. The end of the transparent phase is only
    #                       the state the hold pair then regenerates.
    #                       stimulus_events needs edge < lead < period/8.
    #   amplitude_ratio_min the §4 50 %: the least |V(Q) - V(QN)| over the
    #                       samples against the DC differential value, read
    #                       from config/limits.tcl (scl_toggle_amplitude_ratio_min).
    variable toggle [dict create lo_Hz 1e9 hi_Hz 40e9 steps 12 warmup_periods 12 count_periods 16 \
        edge_per_period 0.1 lead_per_period 0.11]
}

# Error with a message and no Tcl stack noise for the scripts' callers.
proc ::wsd::sim::fail {msg} {
    return -code error -errorcode {WSD SIM} $msg
}

proc ::wsd::sim::load_limits {} {
    set path [file join $::wsd::root config limits.tcl]
    if {![file readable $path]} { fail "limits file missing: $path" }
    namespace eval ::wsd [list source $path]
    if {![info exists ::wsd::limits]} { fail "$path did not set ::wsd::limits" }
    return $::wsd::limits
}

dict set ::wsd::sim::toggle amplitude_ratio_min \
    [dict get [::wsd::sim::load_limits] scl_toggle_amplitude_ratio_min]

# Corner record {mos res temp vdd ...} from limits, or an error naming the known ones.
proc ::wsd::sim::corner_info {limits corner} {
    set corners [dict get $limits corners]
    if {![dict exists $corners $corner]} {
        fail "corner '$corner' is not in config/limits.tcl (known: [dict keys $corners])"
    }
    set c [dict get $corners $corner]
    foreach k {mos res temp vdd} {
        if {![dict exists $c $k]} { fail "limits.tcl corner $corner lacks '$k'" }
    }
    foreach k {temp vdd} {
        if {![is_number [dict get $c $k]]} { fail "limits.tcl corner $corner: $k is not a number" }
    }
    return $c
}

# CML levels of §4: common mode VDD - cm_below, amplitude per side.
proc ::wsd::sim::cml_levels {limits vdd} {
    set in [dict get $limits scl_input]
    set cm [expr {$vdd - [dict get $in cm_below_vdd_V]}]
    set amp [dict get $in amplitude_per_side_V]
    return [list [expr {$cm + $amp}] [expr {$cm - $amp}]]
}

# A finite number (Tcl's [string is double] also accepts NaN and Inf).
proc ::wsd::sim::is_number {x} {
    if {![string is double -strict $x]} { return 0 }
    if {[catch {expr {double($x)}} v]} { return 0 }
    return [expr {$v == $v && abs($v) < 1e300}]
}

# SPICE number with an optional scale suffix (and trailing unit letters).
proc ::wsd::sim::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-z]*)$} \
            $text -> mant suffix]} {
        return -code error "not a SPICE number: '$text'"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach s {meg mil t g k m u n p f a} {
        if {[string match $s* $suffix]} { set scale [dict get $scales $s]; break }
    }
    return [expr {$mant * $scale}]
}

proc ::wsd::sim::is_spice_number {text} {
    return [expr {![catch {spice_value $text}]}]
}

# ---------------------------------------------------------------- stimulus

# Expands a stimulus description into absolute event times (seconds):
#   ck_initial, ck_changes {{t v} ...}  (t = differential zero crossing)
#   d_initial,  d_changes  {{t v} ...}
#   sample_times {...}  (just before each mid-phase D change and each clock edge)
#   t_stop, edges {rise T fall T} (first rising CK edge after a hold phase
#   in which D changed to 1 resp. 0, for clock-to-Q)
proc ::wsd::sim::stimulus_events {stim} {
    foreach k {period_s edge_s sample_lead_s d_bits} {
        if {![dict exists $stim $k]} { fail "stimulus lacks '$k'" }
    }
    set T [dict get $stim period_s]
    set edge [dict get $stim edge_s]
    set lead [dict get $stim sample_lead_s]
    set bits [dict get $stim d_bits]
    foreach v [list $T $edge $lead] {
        if {![is_number $v] || $v <= 0} { fail "stimulus time '$v' is not a positive number" }
    }
    foreach b $bits {
        if {$b ni {0 1}} { fail "stimulus bit '$b' is not 0 or 1" }
    }
    set nphases [expr {[llength $bits] - 1}]
    if {[llength $bits] < 17 || $nphases % 2} {
        fail "stimulus needs an odd count of at least 17 D bits (whole clock periods), got [llength $bits]"
    }
    set half [expr {$T / 2.0}]
    if {$edge >= $half / 4.0 || $lead <= $edge || $lead >= $half / 4.0} {
        fail "stimulus edge ($edge s) and sample lead ($lead s) must be well inside a quarter phase"
    }
    set ck_changes {}
    for {set k 1} {$k < $nphases} {incr k} {
        lappend ck_changes [list [expr {$k * $half}] [expr {$k % 2 == 0}]]
    }
    set d_changes {}
    set samples {}
    for {set k 0} {$k < $nphases} {incr k} {
        set tmid [expr {$k * $half + $half / 2.0}]
        lappend d_changes [list $tmid [lindex $bits [expr {$k + 1}]]]
        lappend samples [format %.6g [expr {$tmid - $lead}]] \
            [format %.6g [expr {($k + 1) * $half - $lead}]]
    }
    # Clock-to-Q edges: rising CK at the start of phase 2m; the latch held
    # bit 2m-1 through phase 2m-1 while D moved to bit 2m.
    set edges {}
    for {set m 1} {2 * $m < $nphases} {incr m} {
        set held [lindex $bits [expr {2 * $m - 1}]]
        set new [lindex $bits [expr {2 * $m}]]
        if {$held == $new} continue
        set kind [expr {$new ? "rise" : "fall"}]
        if {![dict exists $edges $kind]} { dict set edges $kind [expr {$m * $T}] }
    }
    foreach kind {rise fall} {
        if {![dict exists $edges $kind]} {
            fail "stimulus has no rising clock edge after D changed to [expr {$kind eq "rise"}] during hold"
        }
    }
    return [dict create ck_initial 1 ck_changes $ck_changes \
        d_initial [lindex $bits 0] d_changes $d_changes \
        sample_times $samples t_stop [expr {$nphases * $half}] \
        half_s $half edges $edges]
}

# ngspice PWL point list of one side of a differential signal: level hi for
# 1, lo for 0, linear edges of edge_s centred on each change time.
proc ::wsd::sim::pwl_points {initial changes edge hi lo} {
    set lvl [list $lo $hi]
    set v [lindex $lvl $initial]
    set pts [list [list 0 $v]]
    foreach ch $changes {
        lassign $ch t new
        set vnew [lindex $lvl $new]
        lappend pts [list [expr {$t - $edge / 2.0}] $v] [list [expr {$t + $edge / 2.0}] $vnew]
        set v $vnew
    }
    return $pts
}

proc ::wsd::sim::pwl_source {name node initial changes edge hi lo} {
    set out "$name $node 0 PWL("
    foreach p [pwl_points $initial $changes $edge $hi $lo] {
        lassign $p t v
        append out "\n+ [format %.6e $t] [format %.6f $v]"
    }
    return "$out )"
}

proc ::wsd::sim::invert_changes {changes} {
    set out {}
    foreach ch $changes { lappend out [list [lindex $ch 0] [expr {![lindex $ch 1]}]] }
    return $out
}

# Verilog testbench driving the model with the same events, printing
# "SAMPLE <index> <Q> <QN>" at each sample time and "TB_DONE" at the end.
# The model is instantiated by position, so its port order is exercised too.
proc ::wsd::sim::verilog_tb {stim sample_times} {
    set ev [stimulus_events $stim]
    set events {}
    foreach ch [dict get $ev ck_changes] {
        lassign $ch t v
        lappend events [list $t 0 "CK = 1'b$v; CKN = 1'b[expr {!$v}];"]
    }
    foreach ch [dict get $ev d_changes] {
        lassign $ch t v
        lappend events [list $t 0 "D = 1'b$v; DN = 1'b[expr {!$v}];"]
    }
    set stim_times [lmap e $events {lindex $e 0}]
    set i 0
    foreach t $sample_times {
        if {![is_number $t]} { fail "sample time '$t' is not a number" }
        foreach ts $stim_times {
            if {abs($t - $ts) < 1e-12} {
                fail "sample time $t s lies within 1 ps of a stimulus edge"
            }
        }
        lappend events [list $t 1 "\$display(\"SAMPLE $i %b %b\", Q, QN);"]
        incr i
    }
    set events [lsort -real -index 0 $events]
    set d0 [dict get $ev d_initial]
    set ck0 [dict get $ev ck_initial]
    set v "// Generated by flow/sim/sim_lib.tcl from the bench's stimulus description.\n"
    append v "`timescale 1ps/1fs\nmodule tb_wsd_scl_latch;\n"
    append v "  reg D, DN, CK, CKN;\n"
    append v "  wire Q, QN;\n  wire VBIAS = 1'b1;\n  supply1 VDD;\n  supply0 VSS;\n"
    append v "  wsd_scl_latch dut (D, DN, CK, CKN, Q, QN, VBIAS, VDD, VSS);\n"
    # Start values 1 fs after time 0: a change the model's always block is
    # already waiting for, whatever order the simulator starts processes in.
    append v "  initial begin\n    #0.001;\n"
    append v "    D = 1'b$d0; DN = 1'b[expr {!$d0}]; CK = 1'b$ck0; CKN = 1'b[expr {!$ck0}];\n"
    set now 1e-18
    foreach e $events {
        lassign $e t kind stmt
        set dt [expr {($t - $now) * 1e12}]
        if {$dt > 0} { append v "    #[format %.3f $dt];\n" }
        set now $t
        append v "    $stmt\n"
    }
    append v "    \$display(\"TB_DONE\");\n    \$finish;\n  end\nendmodule\n"
    return $v
}

# ---------------------------------------------------------------- netlist

# Splits a SPICE/CDL text into logical lines {lineno text}, joining '+'
# continuations and dropping comments and blank lines.
proc ::wsd::sim::logical_lines {text} {
    set out {}
    set n 0
    foreach raw [split [string map [list \r ""] $text] \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        # Inline comments: Magic marks capacitors to a floating node with
        # " $ **FLOATING" (ngspice form) or a bare " **FLOATING" (SPICE3 form).
        regsub {\s\$.*$} $line "" line
        regsub {\s\*\*FLOATING$} $line "" line
        regsub -all {\s*=\s*} $line = line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { fail "line $n: continuation with nothing to continue" }
            set last [lindex $out end]
            lset out end 1 "[lindex $last 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# Converts a netlist holding .subckt wsd_scl_latch (hand CDL with M/R
# devices, or Magic ext2spice output with X devices and C parasitics) into
# text the kit's ngspice models read: kit devices become X calls.
# Returns {spice TEXT tail {w l ng} tail_source netlist|fallback notes {..}}.
proc ::wsd::sim::convert_netlist {text} {
    variable cell
    variable ports
    variable kit_devices
    variable mos_models
    set lines [logical_lines $text]

    # Subcircuits defined in the file (a hierarchical extraction calls them).
    set defined {}
    foreach l $lines {
        set tok [regexp -all -inline {\S+} [lindex $l 1]]
        if {[string tolower [lindex $tok 0]] eq ".subckt"} {
            if {[llength $tok] < 2} { fail "line [lindex $l 0]: .subckt without a name" }
            set name [string tolower [lindex $tok 1]]
            if {[dict exists $defined $name]} { fail "line [lindex $l 0]: .subckt $name defined twice" }
            set pins [lsearch -all -inline -not [lrange $tok 2 end] *=*]
            dict set defined $name [llength $pins]
        }
    }
    if {![dict exists $defined $cell]} { fail "no .subckt $cell in the netlist" }

    set out {}
    set notes {}
    set current ""
    # Nodes of the cell touched by devices or resistors, and by capacitors.
    set dc_nodes {}
    set cap_nodes {}
    set tail_w 0.0
    set tail_ng 0
    set tail_l {}
    set ndev 0
    foreach l $lines {
        lassign $l n line
        set tok [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tok 0]]
        if {[string index $head 0] eq "."} {
            switch -- $head {
                .subckt {
                    if {$current ne ""} { fail "line $n: .subckt inside .subckt $current" }
                    set current [string tolower [lindex $tok 1]]
                    set pins [lrange $tok 2 end]
                    if {[llength [lsearch -all -inline $pins *=*]]} {
                        fail "line $n: parameters on the .subckt line are not handled: $line"
                    }
                    if {$current eq $cell} {
                        if {[string tolower $pins] ne [string tolower $ports]} {
                            fail "line $n: .subckt $cell ports are '$pins', expected '$ports'"
                        }
                        lappend out ".subckt $cell $ports"
                    } else {
                        lappend out ".subckt $current $pins"
                    }
                }
                .ends {
                    if {$current eq ""} { fail "line $n: .ends without .subckt" }
                    lappend out ".ends $current"
                    set current ""
                }
                .end { break }
                default { fail "line $n: unrecognised control line: $line" }
            }
            continue
        }
        if {$current eq ""} { fail "line $n: element outside any .subckt: $line" }
        set name [lindex $tok 0]
        set pos {}
        set params {}
        foreach t [lrange $tok 1 end] {
            if {[string first = $t] >= 0} {
                lassign [split $t =] k v
                if {$k eq "" || $v eq ""} { fail "line $n: malformed parameter '$t'" }
                lappend params "[string tolower $k]=$v"
            } elseif {[llength $params]} {
                fail "line $n: node or model after parameters: $line"
            } else {
                lappend pos $t
            }
        }
        set kind [string tolower [string index $name 0]]
        set model ""
        switch -- $kind {
            m {
                if {[llength $pos] != 5} { fail "line $n: MOS needs d g s b model: $line" }
                set model [string tolower [lindex $pos end]]
                if {$model ni $mos_models} { fail "line $n: unknown MOS model '$model': $line" }
            }
            r {
                set last [lindex $pos end]
                if {[llength $pos] == 3 && [is_spice_number $last] && ![llength $params]} {
                    # Parasitic resistor of an extraction: kept as it is.
                    lappend out $line
                    if {$current eq $cell} {
                        foreach node [lrange $pos 0 1] { dict set dc_nodes [string tolower $node] 1 }
                    }
                    continue
                }
                set model [string tolower $last]
                if {$model ne "rppd"} { fail "line $n: unrecognised resistor: $line" }
                if {[llength $pos] == 3} {
                    # Two-terminal form: the body sits on the substrate, VSS.
                    set pos [linsert $pos 2 VSS]
                    lappend notes "line $n: $name has no body terminal; tied to VSS (the substrate)"
                } elseif {[llength $pos] != 4} {
                    fail "line $n: rppd needs a b body model: $line"
                }
            }
            c {
                if {[llength $pos] == 3 && [is_spice_number [lindex $pos 2]] && ![llength $params]} {
                    lappend out $line
                    if {$current eq $cell} {
                        foreach node [lrange $pos 0 1] { dict set cap_nodes [string tolower $node] $node }
                    }
                    continue
                }
                fail "line $n: unrecognised capacitor: $line"
            }
            x {
                set model [string tolower [lindex $pos end]]
                set npins [expr {[llength $pos] - 1}]
                if {[dict exists $kit_devices $model]} {
                    if {$npins != [dict get $kit_devices $model]} {
                        fail "line $n: $model needs [dict get $kit_devices $model] terminals, got $npins: $line"
                    }
                } elseif {[dict exists $defined $model]} {
                    if {$npins != [dict get $defined $model]} {
                        fail "line $n: $model has [dict get $defined $model] pins, called with $npins: $line"
                    }
                    lappend out "$name [lrange $pos 0 end-1] $model $params"
                    if {$current eq $cell} {
                        foreach node [lrange $pos 0 end-1] { dict set dc_nodes [string tolower $node] 1 }
                    }
                    continue
                } else {
                    fail "line $n: call of unknown subcircuit '$model': $line"
                }
            }
            default { fail "line $n: unrecognised element: $line" }
        }
        set xname [expr {$kind eq "x" ? $name : "X$name"}]
        lappend out [string trimright "$xname [lrange $pos 0 end-1] $model [join $params]"]
        incr ndev
        if {$current eq $cell} {
            foreach node [lrange $pos 0 end-1] { dict set dc_nodes [string tolower $node] 1 }
        }
        # Tail: top-level MOS devices whose gate is VBIAS.
        if {$current eq $cell && $model in $mos_models
                && [string tolower [lindex $pos 1]] eq "vbias"} {
            set p {}
            foreach kv $params { lassign [split $kv =] k v; dict set p $k $v }
            if {![dict exists $p w] || ![dict exists $p l]} {
                fail "line $n: tail device $name lacks w or l"
            }
            set w [spice_value [dict get $p w]]
            set lval [spice_value [dict get $p l]]
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            if {![string is integer -strict $ng] || $ng < 1} { fail "line $n: bad ng '$ng'" }
            if {$tail_l ne "" && abs($lval - $tail_l) > 1e-12} {
                fail "line $n: tail devices on VBIAS differ in L ($tail_l and $lval)"
            }
            set tail_l $lval
            set tail_w [expr {$tail_w + $w}]
            incr tail_ng $ng
        }
    }
    if {$current ne ""} { fail "netlist ends inside .subckt $current" }
    if {$ndev == 0} { fail "no kit devices in the netlist" }
    # Extracted conductors joined to the rest only by capacitance (floating
    # metal) have no DC operating point; a 1 TOhm resistor to VSS gives them
    # one (1 pA at 1 V) and each is named in the notes. A floating gate is
    # not among them and still makes ngspice fail.
    set floating {}
    foreach {key node} $cap_nodes {
        if {![dict exists $dc_nodes $key] && $key ni [string tolower $ports]} { lappend floating $node }
    }
    if {[llength $floating]} {
        set at [lsearch -exact $out ".ends $cell"]
        set i 0
        foreach node $floating {
            set out [linsert $out $at "RFLOAT$i $node VSS 1e12"]
            incr at
            incr i
        }
        lappend notes "nodes joined only by capacitance, tied to VSS by 1 TOhm: $floating"
    }
    if {$tail_l eq ""} {
        variable tail_fallback
        set tail $tail_fallback
        set tail_source fallback
        lappend notes "no top-level MOS gate on VBIAS; bias replica uses the schematic tail $tail_fallback"
    } else {
        set tail [dict create w $tail_w l $tail_l ng $tail_ng]
        set tail_source netlist
    }
    return [dict create spice [join $out \n]\n tail $tail tail_source $tail_source notes $notes \
        floating_nodes $floating]
}

# ---------------------------------------------------------------- selections
# Each least/greatest pick of the flow is one of these procs, so that
# tests/sim.test can feed it unequal inputs in both orders.

# latch_sim's DC figures from the two operating points (transparent, D high
# "_d1" and D low "_d0"): each output's swing, the least of the two (the
# §4 limit applies to it) and the greater supply current drawn. ngspice's
# source current flows into the + node, so the supply draws -I(VDD).
proc ::wsd::sim::dc_figures {dcv} {
    foreach k {q_d1 qn_d1 i_d1 q_d0 qn_d0 i_d0} {
        if {![dict exists $dcv $k]} { fail "DC values lack '$k'" }
    }
    set swing_q [expr {[dict get $dcv q_d1] - [dict get $dcv q_d0]}]
    set swing_qn [expr {[dict get $dcv qn_d0] - [dict get $dcv qn_d1]}]
    return [dict create swing_q $swing_q swing_qn $swing_qn \
        swing [expr {min($swing_q, $swing_qn)}] \
        supply [expr {max(-[dict get $dcv i_d1], -[dict get $dcv i_d0])}]]
}

# The swing check_latch gates: the least of the stated swing and the two
# single-ended ones of a results dict.
proc ::wsd::sim::gated_swing {r} {
    return [expr {min([dict get $r swing_V], [dict get $r swing_q_V], [dict get $r swing_qn_V])}]
}

# ---------------------------------------------------------------- toggle rate

# Stimulus description (the form stimulus_events reads) of the toggle bench
# at clock frequency F: D is 1 in clock period 0, 0 in period 1, ..., each
# change in the middle of a hold phase; CK starts high (transparent).
proc ::wsd::sim::toggle_stimulus {f} {
    variable toggle
    if {![is_number $f] || $f <= 0} { fail "toggle frequency '$f' is not a positive number" }
    set period [expr {1.0 / $f}]
    set periods [expr {[dict get $toggle warmup_periods] + [dict get $toggle count_periods]}]
    # Bit k is D's value through phase k (see stimulus_events): phases 2m
    # and 2m+1 make period m.
    set bits {}
    for {set k 0} {$k <= 2 * $periods} {incr k} { lappend bits [expr {($k / 2) % 2 == 0}] }
    return [dict create period_s $period \
        edge_s [expr {[dict get $toggle edge_per_period] * $period}] \
        sample_lead_s [expr {[dict get $toggle lead_per_period] * $period}] \
        d_bits $bits]
}

# Sample times of the toggle bench: one per counted clock period, at the
# end of its hold phase (sample_lead_s before the next rising clock crossing).
proc ::wsd::sim::toggle_sample_times {stim} {
    variable toggle
    set ev [stimulus_events $stim]
    set period [dict get $stim period_s]
    set lead [dict get $stim sample_lead_s]
    set warm [dict get $toggle warmup_periods]
    set count [dict get $toggle count_periods]
    set times {}
    for {set m $warm} {$m < $warm + $count} {incr m} {
        set t [expr {($m + 1) * $period - $lead}]
        if {$t > [dict get $ev t_stop]} { fail "toggle stimulus is shorter than [expr {$warm + $count}] clock periods" }
        lappend times [format %.10g $t]
    }
    return $times
}

# DC differential value of the corner: |V(Q) - V(QN)| in the two static
# transparent states (D high, D low), the larger of the two, so the 50 %
# threshold is the stricter one. DCV: q_d1 qn_d1 q_d0 qn_d0.
proc ::wsd::sim::dc_differential {dcv} {
    foreach k {q_d1 qn_d1 q_d0 qn_d0} {
        if {![dict exists $dcv $k] || ![is_number [dict get $dcv $k]]} { fail "DC levels lack '$k'" }
    }
    set d1 [expr {[dict get $dcv q_d1] - [dict get $dcv qn_d1]}]
    set d0 [expr {[dict get $dcv qn_d0] - [dict get $dcv q_d0]}]
    if {$d1 <= 0 || $d0 <= 0} {
        fail "DC differential output not positive in both states (D high [format %.4g $d1] V, D low [format %.4g $d0] V)"
    }
    return [expr {max($d1, $d0)}]
}

# Differential output amplitude of a toggle run: the least |V(Q) - V(QN)|
# over the sample instants.
proc ::wsd::sim::toggle_amplitude {vdiffs} {
    if {![llength $vdiffs]} { fail "no output samples" }
    set amp {}
    foreach v $vdiffs {
        if {![is_number $v]} { fail "output sample '$v' is not a number" }
        set a [expr {abs($v)}]
        if {$amp eq "" || $a < $amp} { set amp $a }
    }
    return $amp
}

# Verdict of one toggle run: every sampled bit equals the model's (EXPECTED)
# and the amplitude is at least amplitude_ratio_min of DC_DIFF.
# Returns {pass 0|1 mismatches N amplitude_V A ratio R}.
proc ::wsd::sim::toggle_verdict {samples expected vdiffs dc_diff} {
    variable toggle
    if {[llength $samples] != [llength $expected] || [llength $samples] != [llength $vdiffs]} {
        fail "[llength $samples] samples, [llength $expected] expected bits, [llength $vdiffs] voltages"
    }
    if {![is_number $dc_diff] || $dc_diff <= 0} { fail "DC differential '$dc_diff' is not a positive number" }
    set mismatches 0
    foreach s $samples e $expected {
        if {$s != $e} { incr mismatches }
    }
    set amp [toggle_amplitude $vdiffs]
    set ok [expr {$mismatches == 0 && $amp >= [dict get $toggle amplitude_ratio_min] * $dc_diff}]
    return [dict create pass $ok mismatches $mismatches amplitude_V $amp ratio [expr {$amp / $dc_diff}]]
}

# Highest passing frequency by bisection with a fixed count of steps between
# fixed bounds. SIMULATE is a command prefix called with a frequency; it
# returns a dict holding at least "pass" (0 or 1). The lower bound must pass
# and the upper bound must fail, else the search fails naming the bound.
# Returns {pass_Hz F fail_Hz F resolution_Hz R runs {{f result} ...}
# pass_run RESULT fail_run RESULT}; pass_Hz and fail_Hz are resolution_Hz apart.
proc ::wsd::sim::fmax_search {simulate lo hi steps} {
    if {![is_number $lo] || ![is_number $hi] || $lo <= 0 || $hi <= $lo} {
        fail "toggle search bounds '$lo' .. '$hi' Hz are not 0 < lo < hi"
    }
    if {![string is integer -strict $steps] || $steps < 1} { fail "toggle search steps '$steps' is not a positive integer" }
    set runs {}
    set rlo [toggle_try $simulate $lo]
    lappend runs [list $lo $rlo]
    if {![dict get $rlo pass]} {
        fail "toggle search: the lower bound [format %.4g [expr {$lo / 1e9}]] GHz fails ([toggle_describe $rlo]); nothing below it is searched"
    }
    set rhi [toggle_try $simulate $hi]
    lappend runs [list $hi $rhi]
    if {[dict get $rhi pass]} {
        fail "toggle search: the upper bound [format %.4g [expr {$hi / 1e9}]] GHz passes ([toggle_describe $rhi]); the maximum toggle rate lies above the searched range"
    }
    set plo $lo
    set phi $hi
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {0.5 * ($plo + $phi)}]
        set r [toggle_try $simulate $mid]
        lappend runs [list $mid $r]
        if {[dict get $r pass]} {
            set plo $mid
            set rlo $r
        } else {
            set phi $mid
            set rhi $r
        }
    }
    return [dict create pass_Hz $plo fail_Hz $phi resolution_Hz [expr {($hi - $lo) / pow(2, $steps)}] \
        runs $runs pass_run $rlo fail_run $rhi]
}

# One toggle run of the search: its result must say pass or fail.
proc ::wsd::sim::toggle_try {simulate f} {
    set r [{*}$simulate $f]
    if {[catch {dict get $r pass} ok] || $ok ni {0 1}} { fail "toggle run at $f Hz gave no pass/fail: $r" }
    return $r
}

# One line on a toggle run's verdict dict.
proc ::wsd::sim::toggle_describe {r} {
    set parts {}
    if {[dict exists $r mismatches]} { lappend parts "[dict get $r mismatches] sample(s) differ from the model" }
    if {[dict exists $r ratio] && [is_number [dict get $r ratio]]} {
        lappend parts [format "amplitude %.1f %% of DC" [expr {100.0 * [dict get $r ratio]}]]
    }
    return [expr {[llength $parts] ? [join $parts ", "] : "no detail"}]
}

# Runs the Verilog model on the stimulus in Icarus Verilog, in a fresh
# folder DIR (removed afterwards); returns the list of Q senses at the
# sample times, or raises an error naming what went wrong.
proc ::wsd::sim::model_samples {model stim times dir} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    if {![file readable $model]} { fail "model file missing: $model" }
    set tb [verilog_tb $stim $times]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir tb.v] w]; puts -nonewline $f $tb; close $f
    set rc [catch {
        exec iverilog -g2012 -o [file join $dir tb.vvp] [file join $dir tb.v] [file normalize $model] 2>@1
    } out]
    if {$rc} { file delete -force $dir; fail "iverilog failed: [string trim $out]" }
    set rc [catch {exec vvp -n [file join $dir tb.vvp] 2>@1} out]
    file delete -force $dir
    if {$rc} { fail "vvp failed: [string trim $out]" }
    set got {}
    set done 0
    foreach line [split $out \n] {
        if {[regexp {^SAMPLE (\d+) (\S+) (\S+)$} $line -> i q qn]} {
            if {$i != [llength $got]} { fail "model sample $i out of order" }
            if {!(($q eq "1" && $qn eq "0") || ($q eq "0" && $qn eq "1"))} {
                fail "model output at sample $i is Q=$q QN=$qn, not a valid differential level"
            }
            lappend got $q
        } elseif {$line eq "TB_DONE"} {
            set done 1
        }
    }
    if {!$done} { fail "model testbench did not finish: [string range $out 0 300]" }
    if {[llength $got] != [llength $times]} {
        fail "model gave [llength $got] samples for [llength $times] sample times"
    }
    return $got
}

# ---------------------------------------------------------------- results

# Reads one results file as data (never sourced) and checks its form.
# Returns the dict or raises an error naming what is wrong.
proc ::wsd::sim::read_results {path} {
    variable required_keys
    variable number_keys
    if {![file readable $path]} { fail "results file missing or unreadable: $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {llength $text} len] || $len % 2} {
        fail "$path: not a Tcl dict (garbled)"
    }
    if {[catch {dict size $text}]} { fail "$path: not a Tcl dict (garbled)" }
    set missing {}
    foreach k $required_keys {
        if {![dict exists $text $k]} { lappend missing $k }
    }
    if {[llength $missing]} { fail "$path: missing key(s): $missing" }
    foreach k $number_keys {
        if {![is_number [dict get $text $k]]} {
            fail "$path: $k '[dict get $text $k]' is not a number"
        }
    }
    set samples [dict get $text samples]
    set times [dict get $text sample_times]
    if {[catch {llength $samples}] || [catch {llength $times}]} {
        fail "$path: samples or sample_times is not a list"
    }
    if {[llength $samples] == 0 || [llength $samples] != [llength $times]} {
        fail "$path: [llength $samples] samples for [llength $times] sample times"
    }
    foreach s $samples {
        if {$s ni {0 1}} { fail "$path: sample '$s' is not 0 or 1" }
    }
    foreach t $times {
        if {![is_number $t]} { fail "$path: sample time '$t' is not a number" }
    }
    if {[catch {stimulus_events [dict get $text stimulus]} msg]} {
        fail "$path: stimulus unusable: $msg"
    }
    return $text
}

# Writes a results dict, one key per line, readable by read_results.
proc ::wsd::sim::write_results {path results} {
    set f [open $path w]
    dict for {k v} $results { puts $f [list $k $v] }
    close $f
}

# Path relative to the project root when inside it.
proc ::wsd::sim::project_path {path} {
    set p [file normalize $path]
    set root [file normalize $::wsd::root]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# The .spiceinit of a run folder (CI runs with an empty HOME, so ngspice must
# find one beside the deck). Kit paths go through $PDK_ROOT, which ngspice
# expands; one thread per run. WRITER names the script in its first line.
proc ::wsd::sim::spiceinit {writer} {
    set s "* Written by $writer for this run folder.\n"
    append s "set ngbehavior=hsa\nset num_threads=1\n"
    append s "setcs sourcepath = ( \$sourcepath \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )\n"
    foreach o {psp103 psp103_nqs r3_cmc mosvar} {
        append s "osdi '\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi'\n"
    }
    return $s
}
