# Shared pieces of the SCL benches (scl_bench.tcl, check_scl.tcl,
# write_scl_table.tcl, and the independent cross-check's reading of
# limits, stimulus and results): the cell's description and per-cell
# stimulus (cells/<cell>/cell.tcl, stimulus.tcl), the timed sequence that
# both ngspice and the Verilog model see, the divider circuit of the
# maximum toggle rate, netlist conversion for the kit's ngspice models, the
# least/greatest picks, the toggle-rate search and the results files.
# Limits and corners come from config/limits.tcl only (whetstone-div
# specification, §2 and §4); nothing here names a cell or a port.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $::wsd::root flow cell describe.tcl]

namespace eval ::wsd::sim {
    # Kit devices the benches know, with their terminal counts. The kit's
    # ngspice models define them as subcircuits, so they must be X calls.
    variable kit_devices {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}

    # Keys every results file must hold, and the ones that must be numbers.
    variable required_keys {cell params corner netlist swing_V swing_q_V swing_qn_V supply_A
        delay_rise_s delay_fall_s samples sample_times stimulus
        fmax_Hz fmax_fail_Hz fmax_amplitude_ratio fmax_resolution_Hz fmax_search
        dc_levels_V fmax_pass_run fmax_fail_run vbias_V tail_current_error}
    variable number_keys {swing_V swing_q_V swing_qn_V supply_A delay_rise_s delay_fall_s
        fmax_Hz fmax_fail_Hz fmax_amplitude_ratio fmax_resolution_Hz vbias_V tail_current_error}

    # Maximum toggle rate (whetstone-div specification, §4: "the highest
    # input frequency at which the cell divides correctly over a fixed
    # count of cycles with the differential output amplitude >= 50 % of its
    # DC value"; the clock is a sine; a latch's rate is that of two copies
    # wired as a divide-by-2; "divides correctly" and "amplitude" as
    # version 3 defines them: divide_verdict below). The divider is the
    # cell's rate_instance circuit (cells/<cell>/stimulus.tcl), its clock
    # ck = cm - a*cos(2 pi f t), ckn = cm + a*cos(2 pi f t) at the CML
    # levels of §4, so the clock starts low (the output latch holds the
    # state the bench starts from) and rises through ckn at T/4 + mT.
    #   lo_Hz hi_Hz steps   bisection between fixed bounds in a fixed count
    #                       of steps: resolution (hi - lo) / 2^steps, 9.28 MHz.
    #                       The lower bound must pass, the upper one fail.
    #                       2 GHz, not lower: with a slow sine the divider
    #                       does not divide at 0.5 GHz (typ and slow) and
    #                       1 GHz (slow), so the pass region is not one
    #                       interval from DC; the low end is the input-
    #                       sensitivity step's (flow/sim/sensitivity_bench.tcl).
    #   warmup_periods      clock periods run before the first counted one.
    #   count_periods       counted input periods (divide_windows), each
    #                       from a rising clock crossing to the next; the
    #                       fixed-phase reading beside the verdict samples
    #                       the output at the clock's minimum (t = mT)
    #                       before each and after the last.
    #   steps_per_period    the transient's time step is period / this:
    #                       128 gave the same rates and sensitivity figures
    #                       as 200 (make, 2026-12-18) in two thirds of the
    #                       time (a 44-period run 4.5 s against 6.5 s); the
    #                       cross-check runs its own at 100.
    #   amplitude_ratio_min the §4 50 %: the least half-period peak of
    #                       |V(Q) - V(QN)| against the DC differential value
    #                       (the larger of the cell's two static states),
    #                       read from config/limits.tcl.
    variable toggle [dict create lo_Hz 2e9 hi_Hz 40e9 steps 12 warmup_periods 12 count_periods 32 \
        steps_per_period 128]
    # Static states (swing, supply current): a transient from the state's
    # outputs, held for the initial operating point and then released, run
    # to stop_s (some 40 output time constants) and read at its end; an
    # .op alone can land on the balanced, metastable solution of a latch.
    variable static_settle [dict create step_s 1e-12 stop_s 2e-9]
}

# Error with a message and no Tcl stack noise for the scripts' callers.
proc ::wsd::sim::fail {msg} {
    return -code error -errorcode {WSD SIM} $msg
}

# Reads an ngspice bench's "name value" lines (a line starting with '*' is a remark); every
# name of NAMES once, with a finite number.
proc ::wsd::sim::read_values {path names} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set vals {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set tok [regexp -all -inline {\S+} $line]
        set k [lindex $tok 0]
        if {[llength $tok] != 2} { fail "$path: measure '$k' missing or unparsed: '$line'" }
        if {[dict exists $vals $k]} { fail "$path: measure '$k' written twice" }
        dict set vals $k [lindex $tok 1]
    }
    foreach k $names {
        if {![dict exists $vals $k]} { fail "$path: measure '$k' missing" }
        if {![::wsd::sim::is_number [dict get $vals $k]]} { fail "$path: measure '$k' = '[dict get $vals $k]' is not a number" }
    }
    return $vals
}

# ngspice on DIR/NAME.sp, run in DIR, its output in DIR/NAME.log. Fails on
# a non-zero exit or a hang (300 s: a guard, not a measure).
proc ::wsd::sim::ngspice_exec {dir name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout 300 ngspice -b $name.sp > $log 2>@1} msg]
    cd $here
    if {$rc} { fail "ngspice on $dir/$name.sp failed ($msg); see $log" }
}

# Fails on an error line of DIR/NAME.log: ngspice reports some errors, a
# missing vector or a singular matrix among them, with exit status 0.
proc ::wsd::sim::ngspice_log_errors {dir name} {
    set log [file join $dir $name.log]
    set f [open $log r]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed!|no such (variable|vector)|singular|timestep too small} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} { fail "ngspice on $dir/$name.sp reported: [join [lrange $bad 0 5] {; }]; see $log" }
}

# What run_ngspice needs on PATH: ngspice and timeout.
proc ::wsd::sim::ngspice_on_path {} {
    if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
    if {[auto_execok timeout] eq ""} { fail "timeout (coreutils) not found on PATH" }
}

# What the benches' runs on the kit's models need: the above and the kit
# under PDK_ROOT; sets PDK to the project's kit (toolchain facts: the
# machine's default is another kit).
proc ::wsd::sim::ngspice_ready {} {
    ngspice_on_path
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        fail "PDK_ROOT is unset or has no ihp-sg13g2 kit"
    }
    set ::env(PDK) ihp-sg13g2
}

# The benches' ngspice run: both of the above.
proc ::wsd::sim::run_ngspice {dir name} {
    ngspice_exec $dir $name
    ngspice_log_errors $dir $name
}

proc ::wsd::sim::load_limits {} {
    set path [file join $::wsd::root config limits.tcl]
    if {![file readable $path]} { fail "limits file missing: $path" }
    namespace eval ::wsd [list source $path]
    if {![info exists ::wsd::limits]} { fail "$path did not set ::wsd::limits" }
    return $::wsd::limits
}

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


# ---------------------------------------------------------------- cell

# Net of the bench that a port of CELL connects to: power to vdd, ground to
# 0, the bias to its lower-case name, a signal to its lower-case name.
proc ::wsd::sim::bench_net {cell port} {
    switch -- [dict get [::wsd::cell::port_info $cell $port] use] {
        power { return vdd }
        ground { return 0 }
        default { return [string tolower $port] }
    }
}

# The single output pair {Q QN} of CELL that the figures describe.
proc ::wsd::sim::output_pair {cell} {
    set pairs [::wsd::cell::pairs $cell output]
    if {[llength $pairs] != 1} { fail "$cell has [llength $pairs] output pairs; the SCL bench measures one" }
    return [lrange [lindex $pairs 0] 0 1]
}

# The complement of an input port of a pair, or "" when it is in none.
proc ::wsd::sim::complement {cell port} {
    foreach p [::wsd::cell::pairs $cell] {
        lassign $p t c
        if {$port eq $t} { return $c }
    }
    return ""
}

# The cell's stimulus (cells/<cell>/stimulus.tcl), read in a safe
# interpreter: a dict of
#   sequence  {period_s P edge_s E sample_lead_s L clock_start 0|1 periods N data {PORT bits ...}}
#   dc_states {NAME {inputs {PORT 0|1 ...} outputs {PORT 0|1}} ...}
#   events    {KIND {from STATE hold {PORT 0|1 ...}} ...}   KIND rise, fall
#   rate_instances {NAME {PORT net ...} ...}
#   sensitivity {} or {frequencies_Hz {F ...} steps N}   (dividers only: the
#             input-sensitivity sweep of §4, flow/sim/sensitivity_bench.tcl)
# Each port named must be a true input or output pin of a pair.
proc ::wsd::sim::stimulus {cell} {
    set path [file join [::wsd::cell::folder $cell] stimulus.tcl]
    if {![file readable $path]} { fail "$cell has no stimulus file $path" }
    set f [open $path r]; set text [read $f]; close $f
    variable reading [dict create cell $cell sequence {} dc_states {} events {} rate_instances {} sensitivity {}]
    set i [interp create -safe]
    foreach cmd {sequence data dc_state event rate_instance sensitivity} {
        interp alias $i $cmd {} ::wsd::sim::stim_$cmd
    }
    set rc [catch {interp eval $i $text} msg]
    interp delete $i
    if {$rc} { fail "$path: $msg" }
    set s $reading
    if {![dict size [dict get $s sequence]]} { fail "$path: no sequence" }
    foreach k {high low} {
        if {![dict exists $s dc_states $k]} { fail "$path: no dc_state $k" }
    }
    foreach k {rise fall} {
        if {![dict exists $s events $k]} { fail "$path: no event $k" }
    }
    if {![dict size [dict get $s rate_instances]]} { fail "$path: no rate_instance" }
    return $s
}

proc ::wsd::sim::stim_clock {} {
    variable reading
    set clocks [::wsd::cell::pairs [dict get $reading cell] clock]
    if {[llength $clocks] != 1} { fail "the SCL bench drives one clock pair, [dict get $reading cell] has [llength $clocks]" }
    return [lindex $clocks 0 0]
}
proc ::wsd::sim::stim_levels {what levels role} {
    variable reading
    set cell [dict get $reading cell]
    foreach {p v} $levels {
        if {$v ni {0 1}} { fail "$what: level '$v' of $p is not 0 or 1" }
        set ok 0
        foreach pr [::wsd::cell::pairs $cell] {
            if {[lindex $pr 0] eq $p && ($role eq "" || [lindex $pr 2] in $role)} { set ok 1 }
        }
        if {!$ok} { fail "$what: $p is not the true pin of a [join $role /] pair of $cell" }
    }
}
proc ::wsd::sim::stim_sequence {args} {
    variable reading
    set s [dict create period_s "" edge_s "" sample_lead_s "" clock_start "" periods "" data {}]
    foreach {k v} $args {
        set keys {-period period_s -edge edge_s -lead sample_lead_s -clock_start clock_start -periods periods}
        if {![dict exists $keys $k]} { fail "sequence: unknown option $k (known: [dict keys $keys])" }
        set key [dict get $keys $k]
        dict set s $key $v
    }
    dict set s clock [stim_clock]
    dict set reading sequence $s
}
proc ::wsd::sim::stim_data {port bits} {
    variable reading
    stim_levels "data $port" [list $port 0] data
    if {![dict size [dict get $reading sequence]]} { fail "data before sequence" }
    dict set reading sequence data $port $bits
}
proc ::wsd::sim::stim_dc_state {name inputs outputs} {
    variable reading
    stim_levels "dc_state $name" $inputs {data clock}
    stim_levels "dc_state $name" $outputs output
    dict set reading dc_states $name [dict create inputs $inputs outputs $outputs]
}
proc ::wsd::sim::stim_event {kind from hold} {
    variable reading
    if {$kind ni {rise fall}} { fail "event '$kind' is not rise or fall" }
    if {![dict exists $reading dc_states $from]} { fail "event $kind: no dc_state $from before it" }
    stim_levels "event $kind" $hold data
    dict set reading events $kind [dict create from $from hold $hold]
}
proc ::wsd::sim::stim_rate_instance {name conn} {
    variable reading
    set cell [dict get $reading cell]
    foreach {p net} $conn {
        set use [dict get [::wsd::cell::port_info $cell $p] use]
        if {$use ne "signal"} { fail "rate_instance $name: $p is a $use port (connected by its use)" }
    }
    foreach p [::wsd::cell::ports $cell] {
        if {[dict get [::wsd::cell::port_info $cell $p] use] eq "signal" && ![dict exists $conn $p]} {
            fail "rate_instance $name: signal port $p not connected"
        }
    }
    dict set reading rate_instances $name $conn
}
# Input sensitivity of a divider (whetstone-div specification, §4:
# "the least sine amplitude at which they divide correctly, at a fixed list
# of frequencies from 0.5 GHz to the maximum"):
#   sensitivity -frequencies_GHz {F ...} -steps N
# the fixed list (GHz, rising) and the count of bisection steps of the
# least-amplitude search. Both options are required; a cell without the
# line has no sensitivity step.
proc ::wsd::sim::stim_sensitivity {args} {
    variable reading
    if {[dict size [dict get $reading sensitivity]]} { fail "sensitivity: given twice" }
    if {[llength $args] % 2} { fail "sensitivity: option [lindex $args end] has no value" }
    set got {}
    foreach {k v} $args {
        if {$k ni {-frequencies_GHz -steps}} { fail "sensitivity: unknown option $k (known: -frequencies_GHz -steps)" }
        dict set got $k $v
    }
    foreach k {-frequencies_GHz -steps} {
        if {![dict exists $got $k]} { fail "sensitivity: no $k" }
    }
    set list [dict get $got -frequencies_GHz]
    if {[catch {llength $list} n] || $n == 0} { fail "sensitivity: -frequencies_GHz is not a list of frequencies" }
    set hz {}
    set last ""
    foreach f $list {
        if {![is_number $f] || $f <= 0} { fail "sensitivity: frequency '$f' GHz is not a positive number" }
        if {$last ne "" && $f <= $last} { fail "sensitivity: frequencies must rise ('$f' GHz after '$last')" }
        set last $f
        lappend hz [expr {$f * 1e9}]
    }
    set steps [dict get $got -steps]
    if {![string is integer -strict $steps] || $steps < 1 || $steps > 20} {
        fail "sensitivity: -steps '$steps' is not an integer from 1 to 20"
    }
    dict set reading sensitivity [dict create frequencies_Hz $hz steps $steps]
}

# ---------------------------------------------------------------- sequence

# Expands the stimulus's sequence into absolute event times (seconds):
#   clock, clock_initial, clock_changes {{t v} ...}   (t = differential crossing)
#   data {PORT {initial changes} ...}
#   sample_times {...}  (just before each half period's middle and end)
#   rising_edges {k ...} (half periods that start with a rising clock edge)
#   t_stop, half_s
# D-like inputs hold bit k from the middle of half period k-1 to the middle
# of half period k; the clock starts at clock_start and changes at every
# half period.
proc ::wsd::sim::sequence_events {stim} {
    foreach k {period_s edge_s sample_lead_s clock_start clock} {
        if {![dict exists $stim $k] || [dict get $stim $k] eq ""} { fail "sequence lacks '$k'" }
    }
    set T [dict get $stim period_s]
    set edge [dict get $stim edge_s]
    set lead [dict get $stim sample_lead_s]
    set start [dict get $stim clock_start]
    if {$start ni {0 1}} { fail "sequence clock_start '$start' is not 0 or 1" }
    foreach v [list $T $edge $lead] {
        if {![is_number $v] || $v <= 0} { fail "sequence time '$v' is not a positive number" }
    }
    set data [expr {[dict exists $stim data] ? [dict get $stim data] : {}}]
    set nphases ""
    dict for {port bits} $data {
        foreach b $bits {
            if {$b ni {0 1}} { fail "sequence bit '$b' of $port is not 0 or 1" }
        }
        set n [expr {[llength $bits] - 1}]
        if {$nphases ne "" && $n != $nphases} { fail "data inputs of unequal length" }
        set nphases $n
    }
    if {$nphases eq ""} {
        set p [expr {[dict exists $stim periods] ? [dict get $stim periods] : ""}]
        if {![string is integer -strict $p] || $p < 8} { fail "a sequence without data needs -periods of at least 8" }
        set nphases [expr {2 * $p}]
    }
    if {$nphases < 16 || $nphases % 2} {
        fail "sequence needs whole clock periods, at least 8 (data: an odd count of at least 17 bits)"
    }
    set half [expr {$T / 2.0}]
    if {$edge >= $half / 4.0 || $lead <= $edge || $lead >= $half / 4.0} {
        fail "sequence edge ($edge s) and sample lead ($lead s) must be well inside a quarter of a half period"
    }
    set clock_changes {}
    set rising {}
    for {set k 1} {$k < $nphases} {incr k} {
        set v [expr {$k % 2 == 0 ? $start : !$start}]
        lappend clock_changes [list [expr {$k * $half}] $v]
        if {$v} { lappend rising $k }
    }
    set dev {}
    dict for {port bits} $data {
        set changes {}
        for {set k 0} {$k < $nphases} {incr k} {
            lappend changes [list [expr {$k * $half + $half / 2.0}] [lindex $bits [expr {$k + 1}]]]
        }
        dict set dev $port [list [lindex $bits 0] $changes]
    }
    set samples {}
    for {set k 0} {$k < $nphases} {incr k} {
        lappend samples [format %.6g [expr {$k * $half + $half / 2.0 - $lead}]] \
            [format %.6g [expr {($k + 1) * $half - $lead}]]
    }
    return [dict create clock [dict get $stim clock] clock_initial $start clock_changes $clock_changes \
        data $dev sample_times $samples rising_edges $rising t_stop [expr {$nphases * $half}] half_s $half]
}

# The rising clock edges at which the model's output changed, first of each
# kind: {rise T fall T}. A half period k starting with a rising edge has
# its "before" sample at index 2k-1 (end of half period k-1) and its
# "after" sample at 2k (just before the middle of half period k).
proc ::wsd::sim::delay_edges {ev model_bits} {
    set half [dict get $ev half_s]
    set edges {}
    foreach k [dict get $ev rising_edges] {
        set before [lindex $model_bits [expr {2 * $k - 1}]]
        set after [lindex $model_bits [expr {2 * $k}]]
        if {$before eq "" || $after eq "" || $before == $after} continue
        set kind [expr {$after ? "rise" : "fall"}]
        if {![dict exists $edges $kind]} { dict set edges $kind [expr {$k * $half}] }
    }
    foreach kind {rise fall} {
        if {![dict exists $edges $kind]} {
            fail "the sequence has no rising clock edge at which the model's output makes a $kind"
        }
    }
    return $edges
}

# ---------------------------------------------------------------- CML sources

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

# Converts a netlist holding .subckt CELL with PORTS (a schematic CDL with M/R
# devices, or Magic ext2spice output with X devices and C parasitics) into
# text the kit's ngspice models read: kit devices become X calls. GROUND
# is the cell's ground port. Returns {spice TEXT notes {..} floating_nodes {..}}.
proc ::wsd::sim::convert_netlist {text cell ports ground} {
    variable kit_devices
    variable mos_models
    set cell [string tolower $cell]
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
                    # Two-terminal form: the body sits on the substrate, the ground port.
                    set pos [linsert $pos 2 $ground]
                    lappend notes "line $n: $name has no body terminal; tied to $ground (the substrate)"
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
    }
    if {$current ne ""} { fail "netlist ends inside .subckt $current" }
    if {$ndev == 0} { fail "no kit devices in the netlist" }
    # Extracted conductors joined to the rest only by capacitance (floating
    # metal) have no DC operating point; a 1 TOhm resistor to VSS gives them
    # one (1 pA at 1 V) to the ground port and each is named in the notes. A floating gate is
    # not among them and still makes ngspice fail.
    set floating {}
    foreach {key node} $cap_nodes {
        if {![dict exists $dc_nodes $key] && $key ni [string tolower $ports]} { lappend floating $node }
    }
    # Sorted: Magic writes its capacitors in varying order, and the list
    # lands in the table.
    set floating [lsort -dictionary $floating]
    if {[llength $floating]} {
        set at [lsearch -exact $out ".ends $cell"]
        set i 0
        foreach node $floating {
            set out [linsert $out $at "RFLOAT$i $node $ground 1e12"]
            incr at
            incr i
        }
        lappend notes "nodes joined only by capacitance, tied to $ground by 1 TOhm: $floating"
    }
    return [dict create spice [join $out \n]\n notes $notes floating_nodes $floating]
}


# ---------------------------------------------------------------- selections
# Each least/greatest pick of the flow is one of these procs, so that
# tests/sim.test can feed it unequal inputs in both orders.

# DC figures from the two static states' operating points (q_high qn_high
# i_high q_low qn_low i_low): each output's swing, the least of the two
# (the §4 limit applies to it) and the greater supply current drawn.
# ngspice's source current flows into the + node, so the supply draws -I(VDD).
proc ::wsd::sim::dc_figures {dcv} {
    foreach k {q_high qn_high i_high q_low qn_low i_low} {
        if {![dict exists $dcv $k]} { fail "DC values lack '$k'" }
    }
    set swing_q [expr {[dict get $dcv q_high] - [dict get $dcv q_low]}]
    set swing_qn [expr {[dict get $dcv qn_low] - [dict get $dcv qn_high]}]
    return [dict create swing_q $swing_q swing_qn $swing_qn \
        swing [expr {min($swing_q, $swing_qn)}] \
        supply [expr {max(-[dict get $dcv i_high], -[dict get $dcv i_low])}]]
}

# The swing check_scl gates: the least of the stated swing and the two
# single-ended ones of a results dict.
proc ::wsd::sim::gated_swing {r} {
    return [expr {min([dict get $r swing_V], [dict get $r swing_q_V], [dict get $r swing_qn_V])}]
}

# ---------------------------------------------------------------- divider of the toggle rate

# The rate circuit's stimulus at clock frequency F: {f_Hz period_s
# sample_times windows t_stop}. The counted input periods (windows, see
# divide_windows) run from the sine clock's rising crossing T/4 + mT, where
# the model's output changes, to the next, for the count_periods periods
# after warmup_periods; the model and the fixed-phase reading are sampled
# at the clock's minimum t = mT, once before each window and once after
# the last (count_periods + 1 samples), so the model's level before and
# after each window is known. The transient stops at the last window's end.
proc ::wsd::sim::toggle_stimulus {f} {
    variable toggle
    if {![is_number $f] || $f <= 0} { fail "toggle frequency '$f' is not a positive number" }
    set T [expr {1.0 / $f}]
    set warm [dict get $toggle warmup_periods]
    set n [dict get $toggle count_periods]
    set times {}
    for {set m $warm} {$m <= $warm + $n} {incr m} {
        lappend times [format %.10g [expr {$m * $T}]]
    }
    return [dict create f_Hz $f period_s $T sample_times $times windows [divide_windows $f] \
        t_stop [expr {($warm + $n + 0.25) * $T}]]
}

# The counted input periods at F: {{start end} ...}, count_periods of them
# after warmup_periods, each from the sine clock's rising crossing
# (T/4 + mT) to the next.
proc ::wsd::sim::divide_windows {f} {
    variable toggle
    if {![is_number $f] || $f <= 0} { fail "toggle frequency '$f' is not a positive number" }
    set T [expr {1.0 / $f}]
    set warm [dict get $toggle warmup_periods]
    set out {}
    for {set m $warm} {$m < $warm + [dict get $toggle count_periods]} {incr m} {
        lappend out [list [expr {($m + 0.25) * $T}] [expr {($m + 1.25) * $T}]]
    }
    return $out
}

# The square wave the model sees for the sine clock at F until T_STOP: the
# clock's sense rises at T/4 + mT and falls at 3T/4 + mT, starting low.
proc ::wsd::sim::sine_clock_changes {f t_stop} {
    set T [expr {1.0 / $f}]
    set out {}
    for {set m 0} {$m * $T < $t_stop} {incr m} {
        foreach {frac v} {0.25 1 0.75 0} {
            set t [expr {($m + $frac) * $T}]
            if {$t < $t_stop} { lappend out [list $t $v] }
        }
    }
    return $out
}

# DC differential value from two static states' levels (q_high qn_high
# q_low qn_low): |V(Q) - V(QN)| in each, the larger of the two, so the
# 50 % threshold is the stricter one.
proc ::wsd::sim::dc_differential {dcv} {
    foreach k {q_high qn_high q_low qn_low} {
        if {![dict exists $dcv $k] || ![is_number [dict get $dcv $k]]} { fail "DC levels lack '$k'" }
    }
    set dh [expr {[dict get $dcv q_high] - [dict get $dcv qn_high]}]
    set dl [expr {[dict get $dcv qn_low] - [dict get $dcv q_low]}]
    if {$dh <= 0 || $dl <= 0} {
        fail "DC differential output not positive in both states (high [format %.4g $dh] V, low [format %.4g $dl] V)"
    }
    return [expr {max($dh, $dl)}]
}

# Reads a waveform that ngspice's wrdata wrote with wr_singlescale and
# wr_vecnames: a header "time NAME ..." and rows of numbers. Returns
# {time {t ...} NAME {v ...} ...}; an error on a missing file, another
# header, a row that is not all numbers, time going back, fewer than two
# rows.
proc ::wsd::sim::read_wave {path names} {
    if {![file readable $path]} { fail "ngspice wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {![llength $lines]} { fail "$path: empty waveform" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne [concat time $names]} { fail "$path: header '[string trim [lindex $lines 0]]', expected 'time $names'" }
    set cols [concat time $names]
    set wave [dict create]
    foreach c $cols { dict set wave $c {} }
    set last ""
    set i 1
    foreach line [lrange $lines 1 end] {
        set tok [regexp -all -inline {\S+} $line]
        if {[llength $tok] != [llength $cols]} { fail "$path: row $i has [llength $tok] values, not [llength $cols]: '[string trim $line]'" }
        foreach x $tok { if {![is_number $x]} { fail "$path: row $i: '$x' is not a number" } }
        set t [lindex $tok 0]
        if {$last ne "" && $t < $last} { fail "$path: row $i: time $t goes back from $last" }
        set last $t
        foreach c $cols x $tok { dict lappend wave $c $x }
        incr i
    }
    if {[llength [dict get $wave time]] < 2} { fail "$path: [llength [dict get $wave time]] row(s), no waveform" }
    return $wave
}

# The waveform VALUES over TIMES at T, linear between the points either
# side; an error outside the waveform.
proc ::wsd::sim::wave_at {times values t} {
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} { fail "waveform of $n times and [llength $values] values" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail [format "time %.6g s outside the waveform (%.6g .. %.6g s)" $t [lindex $times 0] [lindex $times end]]
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($t - $t0) * ([lindex $values $hi] - $v0) / double($t1 - $t0)}]
}

# The timed sequence by the same judge (§4, version 3: a cell "divides (or
# follows) correctly"): between each two of its sample times TIMES the
# output V(Q) - V(QN) of WAVE (read_wave's dict, column qdiff) crosses zero
# exactly where and in the direction the model's output changes, its bits
# EXPECTED at those times; the samples alone would pass a glitch between
# them. Returns divide_verdict's dict.
proc ::wsd::sim::sequence_judge {wave times expected dc_diff} {
    if {[llength $times] < 2} { fail "a timed sequence of [llength $times] sample time(s)" }
    set windows {}
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] { lappend windows [list $a $b] }
    set ev [divide_events [dict get $wave time] [dict get $wave qdiff] [lindex $times 0] [lindex $times end] [divide_band $dc_diff]]
    return [divide_verdict $ev $windows $expected $dc_diff]
}

# ngspice control lines that write V(q) - V(qn) as the waveform FILE:
# a header "time qdiff" (read_wave reads it), every time point.
proc ::wsd::sim::qdiff_wrdata {file} {
    return "let qdiff = v(q) - v(qn)\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata $file qdiff\n"
}

# The toggle judge of one run: the waveform WAVE (read_wave's dict with
# the column qdiff = V(Q) - V(QN)) of the rate circuit at the stimulus
# STIM (toggle_stimulus) against the model's bits EXPECTED at its sample
# times (count_periods + 1) and the DC differential DC_DIFF: divides
# correctly (divide_events, divide_verdict) and, reported beside it, the
# fixed-phase reading (phase_reading at the clock's minimum). Returns
# divide_verdict's dict with mismatches, phase_amplitude_V, samples,
# sample_vdiff_V and events.
proc ::wsd::sim::toggle_judge {wave stim expected dc_diff} {
    set ts [dict get $wave time]
    set vs [dict get $wave qdiff]
    set w [dict get $stim windows]
    set ev [divide_events $ts $vs [lindex $w 0 0] [lindex $w end 1] [divide_band $dc_diff]]
    set r [divide_verdict $ev $w $expected $dc_diff]
    set vdiff [lmap t [dict get $stim sample_times] { format %.5f [wave_at $ts $vs $t] }]
    set samples [lmap v $vdiff { expr {$v > 0 ? 1 : 0} }]
    set ph [phase_reading $samples $expected $vdiff]
    return [dict merge $r $ph [dict create samples $samples sample_vdiff_V $vdiff events $ev]]
}

# ---------------------------------------------------------------- divides correctly

# "Divides correctly" (whetstone-div specification, §4, version 3): in
# every counted input period the differential output V(Q) - V(QN) crosses
# zero exactly where and in the direction the Verilog model's output
# changes (a divide-by-2: one crossing per input period, alternating),
# crossings counted with a hysteresis of scl_divide_hysteresis_dc of the DC
# differential (config/limits.tcl; the band is that wide, half of it each
# side of zero); an extra pair of crossings inside a period fails, even
# when every sampled bit is right. Amplitude: the least, over the counted
# output half-periods, of the peak |V(Q) - V(QN)| within that half-period.
# One judge in two steps, used by the toggle rate, the input sensitivity
# and both cross-checks: divide_events reads a waveform into its crossings
# and half-period peaks, divide_verdict judges those against the model's
# levels; check_scl re-judges a run from its recorded events.

# Crossings of zero by VS over TS with a hysteresis band of +-BAND: the
# output is high once above +BAND and low once below -BAND; each change
# between the two is one crossing, timed at the last crossing of zero
# before it (linear between points). Returns {{t rise|fall index} ...},
# index the point where the change was seen, and the first state ("" when
# the waveform never leaves the band) as {crossings FIRST_STATE}.
proc ::wsd::sim::hysteresis_crossings {ts vs band} {
    if {[llength $ts] != [llength $vs] || [llength $ts] < 2} { fail "waveform of [llength $ts] times and [llength $vs] values" }
    if {![is_number $band] || $band < 0} { fail "hysteresis band '$band' is not a number >= 0" }
    set state ""
    set first ""
    set zero ""
    set out {}
    set n [llength $ts]
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $vs $i]
        if {$i > 0} {
            set a [lindex $vs [expr {$i - 1}]]
            if {($a > 0) != ($v > 0)} {
                set t0 [lindex $ts [expr {$i - 1}]]
                set t1 [lindex $ts $i]
                set zero [expr {$a == $v ? $t1 : $t0 + (0.0 - $a) * ($t1 - $t0) / double($v - $a)}]
            }
        }
        set now $state
        if {$v > $band} { set now high } elseif {$v < -$band} { set now low }
        if {$now eq $state} continue
        if {$state eq ""} {
            set first $now
        } else {
            lappend out [list $zero [expr {$now eq "high" ? "rise" : "fall"}] $i]
        }
        set state $now
    }
    return [list $out $first]
}

# Events of a toggle run's waveform (TS, VS = V(Q) - V(QN)) over FROM .. TO
# with the hysteresis band +-BAND: {start_state high|low|"" crossings
# {{t rise|fall} ...} peaks {P ...} span_peak_V P}: the state at FROM, the
# crossings within FROM .. TO, the peak |VS| between each two consecutive
# crossings (the output's half-periods) and over the whole span.
proc ::wsd::sim::divide_events {ts vs from to band} {
    foreach x [list $from $to] { if {![is_number $x]} { fail "divide events: '$x' is not a number" } }
    if {$to <= $from} { fail "divide events: span $from .. $to s is empty" }
    if {[lindex $ts 0] > $from || [lindex $ts end] < $to * (1 - 1e-9)} {
        fail [format "divide events: the waveform (%.6g .. %.6g s) does not cover the counted periods (%.6g .. %.6g s)" \
            [lindex $ts 0] [lindex $ts end] $from $to]
    }
    foreach v $vs { if {![is_number $v]} { fail "divide events: output value '$v' is not a number" } }
    lassign [hysteresis_crossings $ts $vs $band] all first
    set start $first
    set cross {}
    set idx {}
    foreach c $all {
        lassign $c t dir i
        if {$t < $from} { set start [expr {$dir eq "rise" ? "high" : "low"}]; continue }
        if {$t >= $to} break
        lappend cross [list [format %.9g $t] $dir]
        lappend idx $i
    }
    # Peaks: the greatest |v| from the point where a crossing was seen up to
    # the one before the next crossing was seen (that one lies past it).
    set peaks {}
    for {set k 1} {$k < [llength $idx]} {incr k} {
        set p 0.0
        foreach v [lrange $vs [lindex $idx [expr {$k - 1}]] [expr {[lindex $idx $k] - 1}]] { if {abs($v) > $p} { set p [expr {abs($v)}] } }
        lappend peaks [format %.9g $p]
    }
    set span 0.0
    foreach t $ts v $vs {
        if {$t < $from} continue
        if {$t > $to} break
        if {abs($v) > $span} { set span [expr {abs($v)}] }
    }
    return [dict create start_state $start crossings $cross peaks $peaks span_peak_V [format %.9g $span]]
}

# Verdict of "divides correctly" on EVENTS (divide_events) over WINDOWS
# ({{start end} ...}, the counted input periods) against LEVELS, the
# model's output bits before the first window and after each (one more
# than the windows): the state at the first window's start is LEVELS(0);
# in window m the output crosses once, in the model's direction, where
# LEVELS changes, and not at all where it holds; the amplitude (the least
# half-period peak; the whole span's peak when it has no full half-period)
# is at least amplitude_ratio_min of DC_DIFF. Returns {pass 0|1 why W
# periods_wrong N crossings N amplitude_V A ratio R}; why names the first
# wrong period.
proc ::wsd::sim::divide_verdict {events windows levels dc_diff} {
    if {![is_number $dc_diff] || $dc_diff <= 0} { fail "DC differential '$dc_diff' is not a positive number" }
    if {![llength $windows] || [llength $levels] != [llength $windows] + 1} {
        fail "[llength $windows] counted periods and [llength $levels] model levels (one more than the periods)"
    }
    foreach b $levels { if {$b ni {0 1}} { fail "model level '$b' is not 0 or 1" } }
    foreach k {start_state crossings peaks span_peak_V} {
        if {![dict exists $events $k]} { fail "divide events lack '$k'" }
    }
    set cross [dict get $events crossings]
    set why ""
    set wrong 0
    set want0 [expr {[lindex $levels 0] ? "high" : "low"}]
    if {[dict get $events start_state] ne $want0} {
        set got [dict get $events start_state]
        set why "at the first counted period's start the output is [expr {$got eq "" ? "inside the hysteresis band" : $got}], the model's $want0"
    }
    set k 0
    set m 0
    foreach w $windows {
        lassign $w a b
        set here {}
        while {$k < [llength $cross] && [lindex $cross $k 0] < $b} {
            if {[lindex $cross $k 0] >= $a} { lappend here [lindex $cross $k 1] }
            incr k
        }
        set before [lindex $levels $m]
        set after [lindex $levels [expr {$m + 1}]]
        set want [expr {$before == $after ? {} : [list [expr {$after ? "rise" : "fall"}]]}]
        if {$here ne $want} {
            incr wrong
            if {$why eq ""} {
                set why [format "counted period %d of %d (%.4f .. %.4f ns): the output crosses zero %s, the model %s" \
                    [expr {$m + 1}] [llength $windows] [expr {$a * 1e9}] [expr {$b * 1e9}] \
                    [expr {[llength $here] ? "[llength $here] time(s) ([join $here {, }])" : "not at all"}] \
                    [expr {[llength $want] ? "changes once ([lindex $want 0])" : "holds"}]]
            }
        }
        incr m
    }
    set peaks [dict get $events peaks]
    set amp [dict get $events span_peak_V]
    if {[llength $peaks]} {
        set amp ""
        foreach p $peaks {
            if {![is_number $p]} { fail "half-period peak '$p' is not a number" }
            if {$amp eq "" || $p < $amp} { set amp $p }
        }
    }
    if {![is_number $amp]} { fail "amplitude '$amp' is not a number" }
    set ratio [expr {$amp / double($dc_diff)}]
    set min [amplitude_ratio_min]
    if {$why eq "" && $ratio < $min} {
        set why [format "amplitude %.1f %% of the DC differential, below %.0f %%" [expr {100.0 * $ratio}] [expr {100.0 * $min}]]
    }
    return [dict create pass [expr {$why eq ""}] why $why periods_wrong $wrong crossings [llength $cross] \
        amplitude_V $amp ratio $ratio]
}

# The hysteresis band's half-width for DC_DIFF: half of
# scl_divide_hysteresis_dc of it on each side of zero.
proc ::wsd::sim::divide_band {dc_diff} {
    if {![is_number $dc_diff] || $dc_diff <= 0} { fail "DC differential '$dc_diff' is not a positive number" }
    return [expr {0.5 * [dict get [load_limits] scl_divide_hysteresis_dc] * $dc_diff}]
}

# The fixed-phase reading reported beside the verdict (§4, version 3: "a
# reading at one fixed clock phase may be reported beside it, named so"):
# the output sampled at the clock's minimum, its bits against the model's
# and the least |V(Q) - V(QN)| there. Returns {mismatches N
# phase_amplitude_V A}.
proc ::wsd::sim::phase_reading {samples expected vdiffs} {
    if {[llength $samples] != [llength $expected] || [llength $samples] != [llength $vdiffs]} {
        fail "[llength $samples] samples, [llength $expected] expected bits, [llength $vdiffs] voltages"
    }
    if {![llength $vdiffs]} { fail "no output samples" }
    set mismatches 0
    set amp ""
    foreach s $samples e $expected v $vdiffs {
        if {![is_number $v]} { fail "output sample '$v' is not a number" }
        if {$s != $e} { incr mismatches }
        if {$amp eq "" || abs($v) < $amp} { set amp [expr {abs($v)}] }
    }
    return [dict create mismatches $mismatches phase_amplitude_V $amp]
}

proc ::wsd::sim::amplitude_ratio_min {} {
    return [dict get [load_limits] scl_toggle_amplitude_ratio_min]
}

# The toggle definition as results record it (bounds and steps as run).
proc ::wsd::sim::toggle_definition {lo hi steps} {
    variable toggle
    set d [dict create lo_Hz $lo hi_Hz $hi steps $steps]
    dict for {k v} $toggle {
        if {$k ni {lo_Hz hi_Hz steps}} { dict set d $k $v }
    }
    dict set d amplitude_ratio_min [amplitude_ratio_min]
    dict set d divide_hysteresis_dc [dict get [load_limits] scl_divide_hysteresis_dc]
    dict set d clock [dict get [load_limits] scl_toggle_clock]
    return $d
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
    if {[dict exists $r why] && [dict get $r why] ne ""} {
        lappend parts [dict get $r why]
    } else {
        if {[dict exists $r periods_wrong]} { lappend parts "[dict get $r periods_wrong] counted period(s) wrong" }
        if {[dict exists $r ratio] && [is_number [dict get $r ratio]]} {
            lappend parts [format "amplitude %.1f %% of DC" [expr {100.0 * [dict get $r ratio]}]]
        }
    }
    if {[dict exists $r periods_wrong] && [dict exists $r why] && [dict get $r why] ne ""} {
        lappend parts "[dict get $r periods_wrong] counted period(s) wrong"
    }
    if {[dict exists $r mismatches]} { lappend parts "fixed-phase reading: [dict get $r mismatches] sample(s) differ from the model" }
    return [expr {[llength $parts] ? [join $parts ", "] : "no detail"}]
}


# ---------------------------------------------------------------- Verilog model

# Verilog testbench of INSTANCES ({name {port net ...}} of module CELL, the
# model instantiated by position in the description's port order) driven
# by EVENTS ({t statement}, t in seconds) from the start values INIT
# ({net v ...}) of the DRIVEN nets; prints "INIT net v" for each net the
# instances drive just after time 0, "SAMPLE i q qn" of the nets OUT_NETS at
# each sample time and "TB_DONE" at the end. Signal nets not driven are
# wires; the bias, power and ground ports tie to constants.
proc ::wsd::sim::verilog_tb {cell instances driven init events sample_times out_nets} {
    set ports [::wsd::cell::ports $cell]
    set wires {}
    set insts {}
    foreach {iname conn} $instances {
        set nets {}
        foreach p $ports {
            switch -- [dict get [::wsd::cell::port_info $cell $p] use] {
                power { lappend nets vdd }
                ground { lappend nets vss }
                analog { lappend nets vbias }
                default {
                    set n [dict get $conn $p]
                    lappend nets $n
                    if {$n ni $driven && $n ni $wires} { lappend wires $n }
                }
            }
        }
        lappend insts "  $cell $iname ([join $nets {, }]);"
    }
    set stim_times [lmap e $events {lindex $e 0}]
    set i 0
    foreach t $sample_times {
        if {![is_number $t]} { fail "sample time '$t' is not a number" }
        foreach ts $stim_times {
            if {abs($t - $ts) < 1e-12} { fail "sample time $t s lies within 1 ps of a stimulus edge" }
        }
        lappend events [list $t "\$display(\"SAMPLE $i %b %b\", [join $out_nets {, }]);"]
        incr i
    }
    set events [lsort -real -index 0 $events]
    set v "// Generated by flow/sim/scl_lib.tcl from the bench's stimulus.\n"
    append v "`timescale 1ps/1fs\nmodule tb;\n"
    if {[llength $driven]} { append v "  reg [join $driven {, }];\n" }
    if {[llength $wires]} { append v "  wire [join $wires {, }];\n" }
    append v "  wire vbias = 1'b1;\n  supply1 vdd;\n  supply0 vss;\n"
    append v [join $insts \n]\n
    # Start values 1 fs after time 0: a change the model's always blocks are
    # already waiting for, whatever order the simulator starts processes in.
    append v "  initial begin\n    #0.001;\n"
    foreach {n val} $init { append v "    $n = 1'b$val;\n" }
    append v "    #0.001;\n"
    foreach n $wires { append v "    \$display(\"INIT $n %b\", $n);\n" }
    set now 2e-18
    foreach e $events {
        lassign $e t stmt
        set dt [expr {($t - $now) * 1e12}]
        if {$dt > 0} { append v "    #[format %.4f $dt];\n" }
        set now $t
        append v "    $stmt\n"
    }
    append v "    \$display(\"TB_DONE\");\n    \$finish;\n  end\nendmodule\n"
    return $v
}

# Runs a testbench in Icarus Verilog with the model file MODEL, in a fresh
# folder DIR (removed afterwards). Returns {init {net v ...} samples {q ...}}
# where each sample is the true output's bit, or raises an error naming
# what went wrong.
proc ::wsd::sim::run_model {model tb nsamples dir} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    if {![file readable $model]} { fail "model file missing: $model" }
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
    set init {}
    set done 0
    foreach line [split $out \n] {
        if {[regexp {^SAMPLE (\d+) (\S+) (\S+)$} $line -> i q qn]} {
            if {$i != [llength $got]} { fail "model sample $i out of order" }
            if {!(($q eq "1" && $qn eq "0") || ($q eq "0" && $qn eq "1"))} {
                fail "model output at sample $i is $q/$qn, not a valid differential level"
            }
            lappend got $q
        } elseif {[regexp {^INIT (\S+) (\S+)$} $line -> n v]} {
            if {$v ni {0 1}} { fail "model net $n starts at '$v', not 0 or 1" }
            dict set init $n $v
        } elseif {$line eq "TB_DONE"} {
            set done 1
        }
    }
    if {!$done} { fail "model testbench did not finish: [string range $out 0 300]" }
    if {[llength $got] != $nsamples} { fail "model gave [llength $got] samples for $nsamples sample times" }
    return [dict create init $init samples $got]
}

# The cell's model on its timed sequence: one instance, its signal ports on
# nets of their lower-case names. Returns run_model's dict.
proc ::wsd::sim::sequence_model {cell model stim times dir} {
    set ev [sequence_events $stim]
    lassign [output_pair $cell] q qn
    set conn {}
    foreach p [::wsd::cell::ports $cell] {
        if {[dict get [::wsd::cell::port_info $cell $p] use] eq "signal"} { dict set conn $p [string tolower $p] }
    }
    set driven {}
    set init {}
    set events {}
    foreach {name changes initial} [concat [list [dict get $ev clock] [dict get $ev clock_changes] [dict get $ev clock_initial]] \
            [concat {*}[lmap {p d} [dict get $ev data] {list $p [lindex $d 1] [lindex $d 0]}]]] {
        set t [string tolower $name]
        set c [string tolower [complement $cell $name]]
        lappend driven $t $c
        lappend init $t $initial $c [expr {!$initial}]
        foreach ch $changes {
            lassign $ch tt v
            lappend events [list $tt "$t = 1'b$v; $c = 1'b[expr {!$v}];"]
        }
    }
    set tb [verilog_tb $cell [list dut $conn] $driven $init $events $times \
        [list [string tolower $q] [string tolower $qn]]]
    return [run_model $model $tb [llength $times] $dir]
}

# The model on the rate circuit (the stimulus's rate_instances) with the
# sine clock at F seen as its sense. Returns run_model's dict.
proc ::wsd::sim::toggle_model {cell model rate_instances f dir} {
    set ts [toggle_stimulus $f]
    set events {}
    foreach ch [sine_clock_changes $f [dict get $ts t_stop]] {
        lassign $ch t v
        lappend events [list $t "ck = 1'b$v; ckn = 1'b[expr {!$v}];"]
    }
    set tb [verilog_tb $cell $rate_instances {ck ckn} {ck 0 ckn 1} $events \
        [dict get $ts sample_times] {q qn}]
    return [run_model $model $tb [llength [dict get $ts sample_times]] $dir]
}


# ---------------------------------------------------------------- results

# A file of one Tcl dict (results, summaries), read as data, never
# sourced: an error when it is missing or unreadable, is not a dict, or
# lacks one of KEYS. WHAT names the file in the message.
proc ::wsd::sim::read_dict {path what {keys {}}} {
    if {![file readable $path]} { fail "$what missing or unreadable: $path" }
    set f [open $path r]; set d [read $f]; close $f
    if {[catch {dict size $d}]} { fail "$path: not a Tcl dict (garbled)" }
    foreach k $keys {
        if {![dict exists $d $k]} { fail "$path lacks '$k'" }
    }
    return $d
}

# Reads one results file as data (never sourced) and checks its form.
# Returns the dict or raises an error naming what is wrong.
proc ::wsd::sim::read_results {path} {
    variable required_keys
    variable number_keys
    set text [read_dict $path "results file"]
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
    if {[catch {sequence_events [dict get $text stimulus]} msg]} {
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


# ---------------------------------------------------------------- bias and tail current

namespace eval ::wsd::sim {
    # The bias deck of scl_bench (one per corner): copies of the
    # description's replica path in series, I_B into the top drain, every
    # gate but the tail's at the CML high level; a behavioural amplifier
    # drives the tail's gate (VBIAS) until the top drain sits at the design
    # low output level, VDD less the design swing of §4 (the tail's drain
    # then sees what the real tail's does under the conducting pair).
    #   gain            amplifier gain: the drain settles VBIAS/gain above
    #                   its reference (under 1 mV).
    #   current_rel     the path current must be I_B within this.
    #   drain_V         the top drain must be its reference within this.
    #   bound_V         VBIAS within this of the amplifier's bounds (0, VDD)
    #                   is no solution.
    # A lone device is the tail copied diode-connected, fed I_B, as before.
    # The amplifier is bounded (0 .. VDD) and started from a .nodeset: a
    # linear VCVS converged to a solution at -53 V in a trial.
    variable bias_solve [dict create gain 1000 current_rel 1e-3 drain_V 2e-3 bound_V 1e-3]
}

proc ::wsd::sim::load_targets {} {
    set path [file join $::wsd::root config targets.tcl]
    if {![file readable $path]} { fail "targets file missing: $path" }
    namespace eval ::wsd [list source $path]
    if {![info exists ::wsd::targets]} { fail "$path did not set ::wsd::targets" }
    return $::wsd::targets
}

# The bias deck's solution from its output OUT ("vbias", "drain", "i"
# lines: VBIAS, the top drain, the path current) and its log LOG. VREF is
# the top drain's reference ("" for the diode-connected form, whose drain
# is VBIAS). Fails, naming what, when ngspice did not converge on the
# operating point by itself (it fell back to a transient op, or aborted),
# a value is missing or not a number, VBIAS lies at a bound of the
# amplifier, the path current is not I_B or the drain not its reference.
# Returns {vbias_V V drain_V V current_A I}.
proc ::wsd::sim::bias_solution {out log ib vdd vref} {
    variable bias_solve
    if {![file readable $log]} { fail "bias: ngspice wrote no log $log" }
    set f [open $log r]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {transient op started|simulation\(s\) aborted|iteration limit} $line]} {
            fail "bias: the operating point did not converge ('[string trim $line]' in $log)"
        }
    }
    if {![file readable $out]} { fail "bias: ngspice wrote no $out" }
    set f [open $out r]; set text [read $f]; close $f
    set v {}
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {![llength $tok] || [string index [lindex $tok 0] 0] eq "*"} continue
        if {[llength $tok] != 2 || [dict exists $v [lindex $tok 0]]} { fail "bias: $out: unparsed line '[string trim $line]'" }
        dict set v {*}$tok
    }
    foreach k {vbias drain i} {
        if {![dict exists $v $k]} { fail "bias: $out: no $k line" }
        if {![is_number [dict get $v $k]]} { fail "bias: $out: $k '[dict get $v $k]' is not a number" }
    }
    set vb [dict get $v vbias]
    set bound [dict get $bias_solve bound_V]
    if {$vb <= $bound || $vb >= $vdd - $bound} {
        fail [format "bias: VBIAS %.4g V lies at a bound of the amplifier (0 .. %g V): the path cannot carry I_B" $vb $vdd]
    }
    set i [dict get $v i]
    if {abs($i - $ib) > [dict get $bias_solve current_rel] * $ib} {
        fail [format "bias: the replica path carries %.6g A, not I_B %.6g A within %g %%" $i $ib [expr {100 * [dict get $bias_solve current_rel]}]]
    }
    set d [dict get $v drain]
    if {$vref ne "" && abs($d - $vref) > [dict get $bias_solve drain_V]} {
        fail [format "bias: the top drain sits at %.4f V, not at %.4f V within %g mV" $d $vref [expr {1e3 * [dict get $bias_solve drain_V]}]]
    }
    return [dict create vbias_V $vb drain_V $d current_A $i]
}

# Tail current of each static state: the supply current drawn (-I(VDD) of
# I_HIGH and I_LOW, currents into the source's + node) over NTAILS, the
# devices on the bias port; its error against IB (tail / I_B - 1). The
# figure is the error of greatest magnitude, its sign kept.
# Returns {tail_A {high I low I} errors {high E low E} error E}.
proc ::wsd::sim::tail_error {i_high i_low ntails ib} {
    foreach x [list $i_high $i_low $ib] {
        if {![is_number $x]} { fail "tail current: '$x' is not a number" }
    }
    if {![string is integer -strict $ntails] || $ntails < 1} { fail "tail current: $ntails tails" }
    if {$ib <= 0} { fail "tail current: I_B $ib is not positive" }
    set out [dict create tail_A {} errors {}]
    set worst ""
    foreach {state i} [list high $i_high low $i_low] {
        set t [expr {-$i / double($ntails)}]
        set e [expr {$t / $ib - 1.0}]
        dict set out tail_A $state $t
        dict set out errors $state $e
        if {$worst eq "" || abs($e) > abs($worst)} { set worst $e }
    }
    dict set out error $worst
    return $out
}
