# Reader of the cell descriptions, cells/<cell>/cell.tcl: the one place that
# states a cell's kind, ports (order, direction, use, differential pairs),
# behaviour, generator parameters (defaults, ranges, grid), rated load, bias
# and device list. Every flow step and test reads a cell through these procs;
# no script of the flow names a cell, a port or a size.
#
# A description is a Tcl script of these commands, evaluated in a safe
# interpreter (it can do nothing else):
#   kind scl|row_logic|row_physical
#   behaviour TEXT
#   port NAME input|output|inout signal|analog|power|ground
#   pair TRUE COMPLEMENT data|clock|output   (differential pair of two ports)
#   param NAME DEFAULT MIN MAX STEP UNIT TEXT
#   params_of CELL                       (take CELL's parameters, same defaults)
#   param_range NAME MIN MAX WHY         (narrow an inherited range to what
#                                     this cell draws, WHY its reason)
#   rated_load FARAD                     (on each output, §4 "rated load")
#   bias PORT -current EXPR -replica {DEVICE ...}   (a current path, top to
#                                     bottom; INSTANCE/DEVICE inside an instance)
#   device NAME MODEL {NODE ...} {KEY EXPR ...}
#   instance NAME CELL {PORT NET ...}
#   kit_cell NAME ?NOTE?                 (row cells: the kit's cell of the same
#                                     function and drive, "" for none, §3)
# A device's NAME starts with its SPICE letter (M, R) as the CDL writes it;
# its values are expr expressions of the parameters (sizes in um, ib in uA).
# Sourced by tclsh and by Magic; needs nothing but Tcl 8.6.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
# The kit's manufacturing grid and rule values (plain Tcl), beside this
# reader in the flow (the root may be another project's, whose cells it reads).
if {![info exists ::wsd::rule::grid]} {
    source [file join [file dirname [file normalize [info script]]] .. magic rules.tcl]
}
namespace eval ::wsd::cell {
    variable cache [dict create]
    # The kit's devices a description may use, with their terminal counts
    # (whetstone-div specification, §2: sg13_lv devices, rppd loads).
    variable kit_devices {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3}
    variable kinds {scl row_logic row_physical}
    variable directions {input output inout}
    variable uses {signal analog power ground}
    variable roles {data clock output}
}

proc ::wsd::cell::fail {msg} { return -code error -errorcode {WSD CELL} $msg }

# Cells with a description (of one KIND when given), sorted.
proc ::wsd::cell::known {{kind ""}} {
    set out {}
    foreach f [glob -nocomplain -directory [file join $::wsd::root cells] */cell.tcl] {
        set c [file tail [file dirname $f]]
        if {$kind eq "" || [kind $c] eq $kind} { lappend out $c }
    }
    return [lsort $out]
}

proc ::wsd::cell::folder {cell} { return [file join $::wsd::root cells $cell] }

# The raw description of CELL (cached): a dict of kind behaviour ports pairs
# params rated_load_F bias devices instances file.
proc ::wsd::cell::read {cell} {
    variable cache
    if {[dict exists $cache $cell]} { return [dict get $cache $cell] }
    set path [file join [folder $cell] cell.tcl]
    if {![file readable $path]} {
        fail "unknown cell '$cell' (no $path); known cells: [join [known] {, }]"
    }
    set f [open $path r]; set text [::read $f]; close $f
    set i [interp create -safe]
    set d [dict create name $cell file $path kind "" behaviour "" ports {} pairs {} params {} \
        rated_load_F "" bias "" devices {} instances {} params_of "" kit_cell ""]
    foreach cmd {kind behaviour port pair param params_of param_range rated_load bias device instance kit_cell} {
        interp alias $i $cmd {} ::wsd::cell::dsl_$cmd
    }
    variable reading $d
    set rc [catch {interp eval $i $text} msg]
    interp delete $i
    if {$rc} { fail "$path: $msg" }
    set d $reading
    check $d
    dict set cache $cell $d
    # The grid check reads the cell's devices through the cache.
    if {[catch {check_steps $cell} msg]} {
        dict unset cache $cell
        fail "$path: $msg"
    }
    return $d
}

# ---- the description's commands (each adds to ::wsd::cell::reading)
proc ::wsd::cell::dsl_kind {k} {
    variable reading
    variable kinds
    if {$k ni $kinds} { fail "kind '$k' is not one of $kinds" }
    dict set reading kind $k
}
proc ::wsd::cell::dsl_behaviour {text} {
    variable reading
    dict set reading behaviour [string trim [regsub -all {\s+} $text " "]]
}
proc ::wsd::cell::dsl_port {name dir use} {
    variable reading
    variable directions
    variable uses
    if {[dict exists $reading ports $name]} { fail "port $name stated twice" }
    if {$dir ni $directions} { fail "port $name: direction '$dir' is not one of $directions" }
    if {$use ni $uses} { fail "port $name: use '$use' is not one of $uses" }
    dict set reading ports $name [dict create direction $dir use $use]
}
proc ::wsd::cell::dsl_pair {true comp role} {
    variable reading
    variable roles
    if {$role ni $roles} { fail "pair $true $comp: role '$role' is not one of $roles" }
    foreach p [list $true $comp] {
        if {![dict exists $reading ports $p]} { fail "pair $true $comp: no port $p stated before it" }
        foreach q [dict get $reading pairs] {
            if {$p in [lrange $q 0 1]} { fail "port $p is in two pairs" }
        }
    }
    dict lappend reading pairs [list $true $comp $role]
}
proc ::wsd::cell::dsl_param {name default min max step unit text} {
    variable reading
    if {[dict exists $reading params $name]} { fail "parameter $name stated twice" }
    foreach v [list $default $min $max $step] {
        if {![string is double -strict $v]} { fail "parameter $name: '$v' is not a number" }
    }
    if {!($min <= $default && $default <= $max) || $step <= 0} {
        fail "parameter $name: default $default not within $min .. $max, or step $step not positive"
    }
    dict set reading params $name [dict create default $default min $min max $max step $step unit $unit text $text]
}
proc ::wsd::cell::dsl_params_of {cell} {
    variable reading
    set saved $reading
    set sub [read $cell]
    set reading $saved
    dict set reading params_of $cell
    dict for {k v} [dict get $sub params] { dict set reading params $k $v }
}
# Narrows an inherited parameter's range (params_of) to what this cell's
# own generator draws; the reason joins the parameter's text.
proc ::wsd::cell::dsl_param_range {name min max why} {
    variable reading
    if {![dict exists $reading params $name]} { fail "param_range $name: no such parameter (stated or inherited before it)" }
    set s [dict get $reading params $name]
    foreach v [list $min $max] {
        if {![string is double -strict $v]} { fail "param_range $name: '$v' is not a number" }
    }
    if {$min < [dict get $s min] || $max > [dict get $s max] || $min > $max} {
        fail "param_range $name: $min .. $max does not narrow [dict get $s min] .. [dict get $s max]"
    }
    if {[dict get $s default] < $min || [dict get $s default] > $max} {
        fail "param_range $name: the default [dict get $s default] lies outside $min .. $max"
    }
    dict set s min $min
    dict set s max $max
    dict set s text "[dict get $s text]; here $min .. $max: $why"
    dict set reading params $name $s
}
proc ::wsd::cell::dsl_rated_load {farad} {
    variable reading
    if {![string is double -strict $farad] || $farad <= 0} { fail "rated_load '$farad' is not a positive number" }
    dict set reading rated_load_F $farad
}
proc ::wsd::cell::dsl_bias {port args} {
    variable reading
    if {![dict exists $reading ports $port]} { fail "bias: no port $port" }
    set opts [dict create -current "" -replica ""]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { fail "bias: unknown option $k (known: [dict keys $opts])" }
        dict set opts $k $v
    }
    if {[dict get $opts -replica] eq ""} { fail "bias $port: -replica is required" }
    dict set reading bias [dict create port $port current [dict get $opts -current] replica [dict get $opts -replica]]
}
proc ::wsd::cell::dsl_device {name model nodes params} {
    variable reading
    variable kit_devices
    if {![dict exists $kit_devices $model]} { fail "device $name: model '$model' is not one of [dict keys $kit_devices]" }
    if {[llength $nodes] != [dict get $kit_devices $model]} {
        fail "device $name: $model has [dict get $kit_devices $model] terminals, [llength $nodes] given"
    }
    set letter [expr {$model eq "rppd" ? "R" : "M"}]
    if {[string index $name 0] ne $letter} { fail "device $name: a $model device's name starts with $letter" }
    if {[llength $params] % 2} { fail "device $name: parameters are not key value pairs" }
    foreach d [dict get $reading devices] {
        if {[lindex $d 0] eq $name} { fail "device $name stated twice" }
    }
    dict lappend reading devices [list $name $model $nodes $params]
}
proc ::wsd::cell::dsl_kit_cell {name {note ""}} {
    variable reading
    dict set reading kit_cell [dict create name $name note $note]
}
proc ::wsd::cell::dsl_instance {name cell conn} {
    variable reading
    if {[string index $name 0] ne "X"} { fail "instance $name: name starts with X" }
    if {[llength $conn] % 2} { fail "instance $name: connections are not port net pairs" }
    dict lappend reading instances [list $name $cell $conn]
}

# Consistency of a description once read.
proc ::wsd::cell::check {d} {
    variable reading
    set name [dict get $d name]
    if {[dict get $d kind] eq ""} { fail "$name: no kind" }
    if {![dict size [dict get $d ports]]} { fail "$name: no port" }
    set saved $reading
    foreach inst [dict get $d instances] {
        lassign $inst iname icell conn
        set sub [read $icell]
        set subports [dict keys [dict get $sub ports]]
        if {[lsort [dict keys $conn]] ne [lsort $subports]} {
            fail "$name: instance $iname connects [dict keys $conn], $icell has ports $subports"
        }
    }
    set reading $saved
    # Only a row cell of kind row_physical (tap, fill) may hold no device.
    if {![llength [dict get $d devices]] && ![llength [dict get $d instances]] && [dict get $d kind] ne "row_physical"} {
        fail "$name: no device or instance"
    }
}

# ---- reading a cell

proc ::wsd::cell::kind {cell} { return [dict get [read $cell] kind] }
# The kit cell a row cell stands beside (§3): {name NAME note NOTE}; an
# error when the description states none.
proc ::wsd::cell::kit_cell {cell} {
    set k [dict get [read $cell] kit_cell]
    if {$k eq ""} { fail "$cell: its description states no kit_cell" }
    return $k
}
proc ::wsd::cell::ports {cell} { return [dict keys [dict get [read $cell] ports]] }
proc ::wsd::cell::port_info {cell port} {
    set d [read $cell]
    if {![dict exists $d ports $port]} { fail "$cell has no port $port (ports: [ports $cell])" }
    return [dict get $d ports $port]
}
proc ::wsd::cell::ports_of_use {cell use} {
    set out {}
    dict for {p info} [dict get [read $cell] ports] {
        if {[dict get $info use] eq $use} { lappend out $p }
    }
    return $out
}
proc ::wsd::cell::ports_of_direction {cell dir} {
    set out {}
    dict for {p info} [dict get [read $cell] ports] {
        if {[dict get $info direction] eq $dir} { lappend out $p }
    }
    return $out
}
# Differential pairs {true complement role}, optionally of one role only.
proc ::wsd::cell::pairs {cell {role ""}} {
    set out {}
    foreach p [dict get [read $cell] pairs] {
        if {$role eq "" || [lindex $p 2] eq $role} { lappend out $p }
    }
    return $out
}
proc ::wsd::cell::rated_load {cell} {
    set v [dict get [read $cell] rated_load_F]
    if {$v eq ""} { fail "$cell states no rated_load" }
    return $v
}
proc ::wsd::cell::subcells {cell} {
    set out {}
    foreach inst [dict get [read $cell] instances] {
        set c [lindex $inst 1]
        foreach s [concat [subcells $c] [list $c]] {
            if {$s ni $out} { lappend out $s }
        }
    }
    return $out
}

# The full, validated parameter dict of CELL: defaults with OVERRIDES (a
# key value list) applied. A key the cell does not have, a value that is
# not a number, off its grid or out of its range fails, naming the valid
# keys and their ranges.
proc ::wsd::cell::params {cell {overrides {}}} {
    set spec [dict get [read $cell] params]
    if {[llength $overrides] % 2} { fail "$cell parameters '$overrides' are not key value pairs" }
    set p [dict create]
    dict for {k s} $spec { dict set p $k [dict get $s default] }
    foreach {k v} $overrides {
        if {![dict exists $spec $k]} {
            fail "$cell has no parameter '$k'; valid: [param_help $cell]"
        }
        set s [dict get $spec $k]
        if {![string is double -strict $v]} { fail "$cell parameter $k '$v' is not a number; valid: [param_help $cell]" }
        if {$v < [dict get $s min] || $v > [dict get $s max]} {
            fail "$cell parameter $k $v is out of its range [dict get $s min] .. [dict get $s max] [dict get $s unit]"
        }
        set step [dict get $s step]
        set n [expr {$v / $step}]
        if {abs($n - round($n)) > 1e-6} {
            set below [canonical [expr {floor($n) * $step}]]
            set above [canonical [expr {ceil($n) * $step}]]
            fail "$cell parameter $k $v is not a multiple of its step $step [dict get $s unit]; the nearest valid values are $below and $above ([param_help $cell])"
        }
        dict set p $k $v
    }
    # A value the steps allow whose devices still leave the grid (an
    # expression that is not linear in the parameters) is refused too.
    set off [off_grid $cell $p]
    if {[llength $off]} {
        fail "$cell parameters '$overrides' draw [join $off {; }], off the kit's $::wsd::rule::grid um grid: not drawable"
    }
    # Canonical numbers: the same sizing always reads the same.
    dict for {k v} $p { dict set p $k [canonical $v] }
    return $p
}

proc ::wsd::cell::canonical {v} {
    set s [format %.6g $v]
    if {[string first . $s] < 0 && [string first e $s] < 0} { append s .0 }
    return $s
}

# "key default (min..max unit), ..." for messages and make help.
proc ::wsd::cell::param_help {cell} {
    set out {}
    dict for {k s} [dict get [read $cell] params] {
        lappend out "$k [dict get $s default] ([dict get $s min]..[dict get $s max] [dict get $s unit], step [dict get $s step])"
    }
    return [join $out ", "]
}

# Sizing id of a parameter dict: "default" at the defaults, else the
# differing keys and values, e.g. "pair_w-6.0_tail_w-20.0" (a folder name).
proc ::wsd::cell::sizing_id {cell params} {
    set spec [dict get [read $cell] params]
    set parts {}
    dict for {k v} $params {
        if {$v != [dict get $spec $k default]} { lappend parts $k-$v }
    }
    if {![llength $parts]} { return default }
    return [join $parts _]
}

# Evaluates an expr expression of the parameters.
proc ::wsd::cell::eval_expr {expression params} {
    dict with params {}
    return [expr $expression]
}

# The bias of CELL at PARAMS: {port P current_A I replica {DEVICE ...}
# tails {PATH ...}}. The description's -replica names one current path from
# an output to ground, top to bottom (e.g. tracking, clock and tail device),
# each as DEVICE or INSTANCE/.../DEVICE; each DEVICE of the result is
# {name PATH model M params {k v ...}} at PARAMS. One device alone is the
# tail, copied diode-connected. The path must hold: every device exists
# and is a transistor with its bulk on the ground port, each one's source
# is the next one's drain, the last one's gate is the bias port and its
# source the ground port. TAILS are the devices of the flattened cell whose
# gate is on the bias port (each carries I_B).
proc ::wsd::cell::bias {cell params} {
    set d [read $cell]
    set b [dict get $d bias]
    if {$b eq ""} { fail "$cell states no bias" }
    set port [dict get $b port]
    set names [dict get $b replica]
    if {[catch {llength $names}] || ![llength $names]} { fail "$cell bias replica: '$names' is not a list of devices" }
    set ground [lindex [ports_of_use $cell ground] 0]
    if {$ground eq ""} { fail "$cell bias replica: $cell has no ground port" }
    set flat [flat_devices $cell $params]
    set devs {}
    foreach name $names {
        set i [lsearch -exact -index 0 $flat $name]
        if {$i < 0} {
            fail "$cell bias replica: no device $name in $cell (devices: [join [lmap f $flat {lindex $f 0}] {, }])"
        }
        lassign [lindex $flat $i] - model nodes vals
        if {[llength $nodes] != 4} { fail "$cell bias replica: $name is a $model, not a transistor" }
        if {[lindex $nodes 3] ne $ground} {
            fail "$cell bias replica: $name has its bulk on [lindex $nodes 3], not on the ground port $ground"
        }
        lappend devs [list $name $model $nodes $vals]
    }
    for {set k 0} {$k + 1 < [llength $devs]} {incr k} {
        lassign [lindex $devs $k] a - an
        lassign [lindex $devs [expr {$k + 1}]] z - zn
        if {[lindex $an 2] ne [lindex $zn 0]} {
            fail "$cell bias replica: $a and $z are not in series ($a's source is [lindex $an 2], $z's drain [lindex $zn 0])"
        }
    }
    lassign [lindex $devs end] last - ln
    if {[lindex $ln 1] ne $port} { fail "$cell bias replica: the gate of $last is [lindex $ln 1], not the bias port $port" }
    if {[lindex $ln 2] ne $ground} { fail "$cell bias replica: the source of $last is [lindex $ln 2], not the ground port $ground" }
    # I_B: this cell's -current, else that of the sub-cell holding the tail.
    set current [dict get $b current]
    set c $cell
    set p $params
    foreach iname [lrange [split $last /] 0 end-1] {
        set inst [lsearch -inline -index 0 [dict get [read $c] instances] $iname]
        set c [lindex $inst 1]
        set p [subcell_params $c $p]
        if {$current eq ""} { set current [dict get [read $c] bias current] }
    }
    if {$current eq ""} { fail "$cell bias states no -current" }
    set tails {}
    foreach f $flat {
        lassign $f name model nodes
        if {[llength $nodes] == 4 && [lindex $nodes 1] eq $port} { lappend tails $name }
    }
    return [dict create port $port current_A [expr {[eval_expr $current $p] * 1e-6}] \
        replica [lmap dv $devs { dict create name [lindex $dv 0] model [lindex $dv 1] params [lindex $dv 3] }] \
        tails $tails]
}

# Devices of CELL at PARAMS, flattened through its instances:
# {PATH model {NODE ...} {key value ...}}, PATH INSTANCE/.../DEVICE, each
# node the cell's port or net it is on, or INSTANCE/.../NET inside.
proc ::wsd::cell::flat_devices {cell params} {
    set out {}
    foreach dev [devices $cell $params] { lappend out $dev }
    foreach inst [instances $cell] {
        lassign $inst iname icell conn
        set subports [ports $icell]
        foreach dev [flat_devices $icell [subcell_params $icell $params]] {
            lassign $dev name model nodes vals
            set nodes [lmap n $nodes { expr {$n in $subports ? [dict get $conn $n] : "$iname/$n"} }]
            lappend out [list $iname/$name $model $nodes $vals]
        }
    }
    return $out
}

# The parameters a sub-cell instance gets: the parent's of the same name.
proc ::wsd::cell::subcell_params {sub params} {
    set over {}
    dict for {k v} $params {
        if {[dict exists [dict get [read $sub] params] $k]} { lappend over $k $v }
    }
    return [params $sub $over]
}

proc ::wsd::cell::evaluated_device {dev params} {
    lassign $dev name model nodes exprs
    set vals {}
    foreach {k e} $exprs {
        if {[catch {eval_expr $e $params} v]} { fail "device $name: $k = {$e}: $v" }
        dict set vals $k $v
    }
    return [list $name $model $nodes $vals]
}

# Devices of CELL at PARAMS: {name model nodes {key value ...}} with values
# evaluated (sizes in um), and instances {name cell {port net ...}}.
proc ::wsd::cell::devices {cell params} {
    return [lmap dev [dict get [read $cell] devices] { evaluated_device $dev $params }]
}
proc ::wsd::cell::instances {cell} { return [dict get [read $cell] instances] }

# ---- the kit's manufacturing grid (flow/magic/rules.tcl)
# The generators draw a transistor of ng fingers as ng fingers W/ng wide and
# a resistor as w by l, every edge on the kit's grid: a value whose finger
# is off the grid would be drawn rounded and no longer match its schematic
# (four fingers cannot make W = 1.21 um on a 0.005 um grid). The drawn
# sizes of CELL's flattened devices at PARAMS that are off the grid, as
# "DEVICE KEY = VALUE um" (empty when all are on it).
proc ::wsd::cell::off_grid {cell params} {
    set g $::wsd::rule::grid
    set out {}
    foreach dev [flat_devices $cell $params] {
        lassign $dev name model nodes vals
        if {$model eq "rppd"} {
            set drawn [list w [dict get $vals w] l [dict get $vals l]]
        } else {
            set ng [expr {[dict exists $vals ng] ? [dict get $vals ng] : 1}]
            set drawn [list "W/ng (ng $ng)" [expr {[dict get $vals W] / double($ng)}] L [dict get $vals L]]
        }
        foreach {k v} $drawn {
            set n [expr {$v / $g}]
            if {abs($n - round($n)) > 1e-6} { lappend out "$name $k = [format %.6g $v] um" }
        }
    }
    return $out
}

# A description's steps must keep every device on the grid: each parameter
# at its range's ends and one step from its default (the others at their
# defaults) draws on the grid, so every value min + k x step does for the
# linear sizes a description states (tests/ranges.test draws them all).
proc ::wsd::cell::check_steps {cell} {
    set spec [dict get [read $cell] params]
    set defaults [dict create]
    dict for {k s} $spec { dict set defaults $k [dict get $s default] }
    set off [off_grid $cell $defaults]
    if {[llength $off]} { fail "at its defaults it draws [join $off {; }], off the kit's $::wsd::rule::grid um grid" }
    dict for {k s} $spec {
        set next [expr {[dict get $s default] + [dict get $s step]}]
        if {$next > [dict get $s max]} { set next [expr {[dict get $s default] - [dict get $s step]}] }
        foreach {what v} [list "its range's low end" [dict get $s min] "its range's high end" [dict get $s max] "one step from its default" $next] {
            set p $defaults
            dict set p $k $v
            set off [off_grid $cell $p]
            if {[llength $off]} {
                fail "parameter $k at [canonical $v] ($what, step [dict get $s step] [dict get $s unit]) draws [join $off {; }], off the kit's $::wsd::rule::grid um grid: state a step and range that keep every finger on it"
            }
        }
    }
}
