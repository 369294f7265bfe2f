# The cell descriptions (cells/<cell>/cell.tcl, read by flow/cell/describe.tcl)
# are the one place that states a cell's ports, parameters and devices:
# the schematic written from each reproduces the committed CDL (written directly from the circuit) at the
# default sizing; bad parameters and bad descriptions are refused with a
# message naming what is valid; the LEF, the Verilog model and the layout's
# pins follow the description; no flow script names a cell.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root flow cell write_cdl.tcl]

namespace eval ::wsd::desc {
    variable work [file join $::wsd::root build tests describe]
    file delete -force $work
    file mkdir $work

    # A CDL text as {subckt {ports {...} devices {line ...}} ...}: each
    # element line with its parameters lower-cased, values in SI and sorted,
    # comments dropped, continuations joined.
    proc parse_cdl {text} {
        set out {}
        set cur ""
        foreach raw [split [string map {"\n+" " "} $text] \n] {
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set tok [regexp -all -inline {\S+} $line]
            switch -glob -- [string tolower [lindex $tok 0]] {
                .subckt {
                    set cur [lindex $tok 1]
                    dict set out $cur [dict create ports [lrange $tok 2 end] devices {}]
                }
                .ends { set cur "" }
                default {
                    if {$cur eq ""} { error "element outside a .SUBCKT: $line" }
                    set pos {}
                    set par {}
                    foreach t $tok {
                        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                            lappend par [list [string tolower $k] [si $v]]
                        } else {
                            lappend pos $t
                        }
                    }
                    dict with out $cur { lappend devices [concat $pos [lsort -index 0 $par]] }
                }
            }
        }
        if {![dict size $out]} { error "no .SUBCKT in the text" }
        return $out
    }
    proc si {v} {
        if {[regexp {^([-+0-9.eE]+)u$} $v -> m]} { return [format %.6g [expr {$m * 1e-6}]] }
        if {[string is double -strict $v]} { return [format %.6g $v] }
        return $v
    }
    proc hand_cdl {cell} { exec cat [file join $::wsd::root cells $cell $cell.cdl] }
    proc written_cdl {cell {over {}}} { ::wsd::cdl::schematic $cell [::wsd::cell::params $cell $over] }

    # Reads a description from TEXT in a fresh interpreter whose project
    # root holds only that cell (and the cells it uses, copied in).
    proc read_text {name text {also {}}} {
        variable work
        set root [file join $work roots $name]
        file delete -force $root
        file mkdir [file join $root cells $name]
        foreach c $also { file copy [file join $::wsd::root cells $c] [file join $root cells $c] }
        set f [open [file join $root cells $name cell.tcl] w]; puts -nonewline $f $text; close $f
        set i [interp create]
        $i eval [list namespace eval ::wsd [list set root $root]]
        $i eval [list source [file join $::wsd::root flow cell describe.tcl]]
        set rc [catch {$i eval [list ::wsd::cell::read $name]} msg]
        interp delete $i
        return [list $rc $msg]
    }
    variable good {kind scl
port A input signal
port AN input signal
port Y output signal
port YN output signal
port VSS inout ground
pair A AN data
pair Y YN output
param w 1.0 0.5 2.0 0.01 um "width"
device MN1 sg13_lv_nmos {Y A VSS VSS} {W $w L 0.13 ng 1}
}
}

foreach cell [::wsd::cell::known] {
    if {![file exists [file join $::wsd::root cells $cell $cell.cdl]]} continue
    test describe-reproduces-hand-cdl-$cell "the schematic written from $cell's description equals its committed CDL at the default sizing" -body {
        set a [::wsd::desc::parse_cdl [::wsd::desc::written_cdl $cell]]
        set b [::wsd::desc::parse_cdl [::wsd::desc::hand_cdl $cell]]
        list [dict keys $a] [expr {$a eq $b}]
    } -result [list [concat [::wsd::cell::subcells $cell] [list $cell]] 1]
}

test describe-comparison-catches-one-device {a committed CDL with one W changed by 1 % no longer equals the description's (the comparison has teeth)} -body {
    set hand [::wsd::desc::hand_cdl wsd_scl_latch]
    set bad [regsub {(MMC1 [^\n]* W=)25u} $hand {\125.25u}]
    list [expr {$bad ne $hand}] \
        [expr {[::wsd::desc::parse_cdl [::wsd::desc::written_cdl wsd_scl_latch]] eq [::wsd::desc::parse_cdl $bad]}]
} -result {1 0}

test describe-nondefault-sizing-resizes-devices {a sizing changes exactly the devices its parameters size, in every sub-cell} -body {
    set a [::wsd::desc::parse_cdl [::wsd::desc::written_cdl wsd_scl_div2]]
    set b [::wsd::desc::parse_cdl [::wsd::desc::written_cdl wsd_scl_div2 {pair_w 6.0 tail_l 0.6}]]
    set changed {}
    foreach da [dict get $a wsd_scl_latch devices] db [dict get $b wsd_scl_latch devices] {
        if {$da ne $db} { lappend changed [lindex $db 0] [lsearch -inline -index 0 [lrange $db 5 end] w] [lsearch -inline -index 0 [lrange $db 5 end] l] }
    }
    list $changed [expr {[dict get $a wsd_scl_div2] eq [dict get $b wsd_scl_div2]}]
} -result {{MMD1 {w 6e-06} {l 1.3e-07} MMD2 {w 6e-06} {l 1.3e-07} MMT {w 6e-05} {l 6e-07}} 1}

# ---- parameters
test describe-params-defaults {the default sizing is "default", canonical numbers} -body {
    set p [::wsd::cell::params wsd_scl_latch]
    list [::wsd::cell::sizing_id wsd_scl_latch $p] [dict get $p tail_w] [dict get $p ib]
} -result {default 60.0 750.0}

test describe-params-sizing-id {a sizing's run folder names the changed keys, equal sizings the same folder} -body {
    list [::wsd::cell::sizing_id wsd_scl_latch [::wsd::cell::params wsd_scl_latch {tail_w 20 pair_w 6}]] \
        [::wsd::cell::sizing_id wsd_scl_latch [::wsd::cell::params wsd_scl_latch {pair_w 6.00 tail_w 20.0}]] \
        [::wsd::cell::sizing_id wsd_scl_latch [::wsd::cell::params wsd_scl_latch {tail_w 60}]]
} -result {pair_w-6.0_tail_w-20.0 pair_w-6.0_tail_w-20.0 default}

foreach {name over pattern} {
    unknown-key    {pair_width 6}   {*has no parameter 'pair_width'; valid: pair_w 10.0 (1.0..24.0 um, step 0.01)*rl_l 0.74 (0.5..10.0 um*}
    below-range    {tail_l 0.12}    {*tail_l 0.12 is out of its range 0.13 .. 2.0 um*}
    above-range    {tail_w 120.01}  {*tail_w 120.01 is out of its range 2.0 .. 120.0 um*}
    off-step       {pair_w 4.005}   {*pair_w 4.005 is not a multiple of its step 0.01 um*}
    not-a-number   {pair_w abc}     {*pair_w 'abc' is not a number; valid:*}
    odd-list       {pair_w}         {*are not key value pairs*}
} {
    test describe-params-$name "a bad parameter ($name) is refused, naming what is valid" -body {
        list [catch {::wsd::cell::params wsd_scl_latch $over} msg] [string match $pattern $msg]
    } -result {1 1}
}

test describe-params-edges-accepted {each range's ends are accepted} -body {
    set p [::wsd::cell::params wsd_scl_latch {tail_l 0.13 tail_w 40.0 rl_w 0.5}]
    list [dict get $p tail_l] [dict get $p tail_w]
} -result {0.13 40.0}

test describe-unknown-cell {an unknown cell is refused, listing the known ones} -body {
    list [catch {::wsd::cell::read nokit_cell} msg] [string match "*unknown cell 'nokit_cell'*known cells: [join [::wsd::cell::known] {, }]" $msg]
} -result {1 1}

test describe-subcell-params {a sub-cell gets its parent's parameters of the same name} -body {
    set p [::wsd::cell::subcell_params wsd_scl_latch [::wsd::cell::params wsd_scl_div2 {clk_w 8.0}]]
    dict get $p clk_w
} -result 8.0

test describe-bias-through-instance {the div2's bias replica is its slave latch's path at the div2's sizing, its tails those of both latches} -body {
    set p [::wsd::cell::params wsd_scl_div2 {tail_w 20.0 pair_w 5.0 ib 350}]
    set b [::wsd::cell::bias wsd_scl_div2 $p]
    set latch [::wsd::cell::devices wsd_scl_latch [::wsd::cell::subcell_params wsd_scl_latch $p]]
    set want {}
    foreach n {MMD2 MMC1 MMT} {
        set dev [lsearch -inline -index 0 $latch $n]
        lappend want [dict create name XSLAVE/$n model [lindex $dev 1] params [lindex $dev 3]]
    }
    list [dict get $b port] [format %.3g [dict get $b current_A]] [expr {[dict get $b replica] eq $want}] \
        [dict get [lindex [dict get $b replica] 0] params W] [dict get [lindex [dict get $b replica] end] params W] [dict get $b tails]
} -result {VBIAS 0.00035 1 5.0 20.0 {XMASTER/MMT XSLAVE/MMT}}

test describe-bias-path-latch {the latch's bias replica is the list of its path, top to bottom, with each device's model and sizes; one tail} -body {
    set b [::wsd::cell::bias wsd_scl_latch [::wsd::cell::params wsd_scl_latch {clk_w 8.0}]]
    list [lmap d [dict get $b replica] {dict get $d name}] [dict get [lindex [dict get $b replica] 1] model] \
        [dict get [lindex [dict get $b replica] 1] params W] [dict get $b tails]
} -result {{MMD2 MMC1 MMT} sg13_lv_nmos 8.0 MMT}

# ---- descriptions that are wrong
test describe-good-minimal {a minimal description reads (control for the cases below)} -body {
    lindex [::wsd::desc::read_text wsd_t_good $::wsd::desc::good] 0
} -result 0

foreach {name from to pattern} {
    kind       {kind scl}            {kind analogue}          {*kind 'analogue' is not one of*}
    direction  {port A input signal} {port A in signal}       {*port A: direction 'in' is not one of*}
    use        {port Y output signal} {port Y output clock}   {*port Y: use 'clock' is not one of*}
    twice      {port AN input signal} {port A input signal}   {*port A stated twice*}
    pair       {pair A AN data}      {pair A AX data}         {*pair A AX: no port AX*}
    role       {pair Y YN output}    {pair Y YN out}          {*role 'out' is not one of*}
    terminals  {{Y A VSS VSS}}       {{Y A VSS}}              {*sg13_lv_nmos has 4 terminals, 3 given*}
    model      {MN1 sg13_lv_nmos}    {MN1 sg13_hv_nmos}       {*model 'sg13_hv_nmos' is not one of*}
    letter     {device MN1}          {device XN1}             {*a sg13_lv_nmos device's name starts with M*}
    default    {param w 1.0 0.5 2.0} {param w 3.0 0.5 2.0}    {*parameter w: default 3.0 not within 0.5 .. 2.0*}
    command    {kind scl}            {kind scl; exec ls}      {*invalid command name "exec"*}
} {
    test describe-bad-$name "a description with a bad $name is refused" -body {
        set text [string map [list $from $to] $::wsd::desc::good]
        if {$text eq $::wsd::desc::good} { error "the case changes nothing" }
        lassign [::wsd::desc::read_text wsd_t_$name $text] rc msg
        list $rc [string match $pattern $msg]
    } -result {1 1}
}

# ---- the bias replica path (::wsd::cell::bias): a description with a
# three-device path from Y to ground, the tail MN3 on the bias port VB.
namespace eval ::wsd::desc {
    variable biased {kind scl
port A input signal
port AN input signal
port B input signal
port Y output signal
port YN output signal
port VB input analog
port VSS inout ground
pair A AN data
pair Y YN output
param w 1.0 0.5 2.0 0.01 um "width"
param ib 100 50 200 1 uA "tail current"
bias VB -current {$ib} -replica {MN1 MN2 MN3}
device MN1 sg13_lv_nmos {Y A N1 VSS} {W $w L 0.13 ng 1}
device MN2 sg13_lv_nmos {N1 B N2 VSS} {W 2.0 L 0.13 ng 1}
device MN3 sg13_lv_nmos {N2 VB VSS VSS} {W 4.0 L 0.5 ng 2}
device MN4 sg13_lv_nmos {YN AN N1 VSS} {W $w L 0.13 ng 1}
}
    # ::wsd::cell::bias of the description TEXT at its defaults, read as
    # read_text reads it: {rc bias-or-message}.
    proc bias_text {name text {also {}}} {
        variable work
        set root [file join $work roots $name]
        file delete -force $root
        file mkdir [file join $root cells $name]
        foreach c $also { file copy [file join $::wsd::root cells $c] [file join $root cells $c] }
        set f [open [file join $root cells $name cell.tcl] w]; puts -nonewline $f $text; close $f
        set i [interp create]
        $i eval [list namespace eval ::wsd [list set root $root]]
        $i eval [list source [file join $::wsd::root flow cell describe.tcl]]
        set rc [catch {$i eval [list apply {{name} { ::wsd::cell::bias $name [::wsd::cell::params $name] }} $name]} msg]
        interp delete $i
        return [list $rc $msg]
    }
}

test describe-bias-path-good {a replica path reads as its devices top to bottom at the sizing; a lone device (the diode-connected form) still reads} -body {
    lassign [::wsd::desc::bias_text wsd_t_bias_good $::wsd::desc::biased] rc b
    set one [string map [list "-replica {MN1 MN2 MN3}" "-replica MN3"] $::wsd::desc::biased]
    lassign [::wsd::desc::bias_text wsd_t_bias_one $one] rc1 b1
    list $rc [lmap d [dict get $b replica] {dict get $d name}] [dict get [lindex [dict get $b replica] 0] params W] \
        [dict get [lindex [dict get $b replica] 2] params] [format %.3g [dict get $b current_A]] [dict get $b tails] \
        $rc1 [lmap d [dict get $b1 replica] {dict get $d name}]
} -result {0 {MN1 MN2 MN3} 1.0 {W 4.0 L 0.5 ng 2} 0.0001 MN3 0 MN3}

foreach {name replica pattern} {
    device    {MN1 MNX MN3}    {wsd_t_bias_device bias replica: no device MNX in wsd_t_bias_device (devices: MN1, MN2, MN3, MN4)}
    broken    {MN2 MN1 MN3}    {wsd_t_bias_broken bias replica: MN2 and MN1 are not in series (MN2's source is N2, MN1's drain Y)}
    gap       {MN1 MN3}        {wsd_t_bias_gap bias replica: MN1 and MN3 are not in series (MN1's source is N1, MN3's drain N2)}
    gate      {MN1 MN2}        {wsd_t_bias_gate bias replica: the gate of MN2 is B, not the bias port VB}
    lone-gate {MN4}            {wsd_t_bias_lone-gate bias replica: the gate of MN4 is AN, not the bias port VB}
    empty     {}               {cell.tcl: bias VB: -replica is required}
} {
    test describe-bias-bad-$name "a bias replica path that is wrong ($name) is refused, naming the cell and the device" -body {
        set text [string map [list "-replica {MN1 MN2 MN3}" "-replica [list $replica]"] $::wsd::desc::biased]
        lassign [::wsd::desc::bias_text wsd_t_bias_$name $text] rc msg
        list $rc [string match *$pattern $msg] $msg
    } -match glob -result [list 1 1 *]
}

test describe-bias-bad-instance-device {a replica path through an instance names a device the sub-cell lacks: refused, naming it} -body {
    set text "kind scl\nport CK input signal\nport CKN input signal\nport Q output signal\nport QN output signal\nport VBIAS input analog\nport VDD inout power\nport VSS inout ground\nparams_of wsd_scl_latch\n"
    append text "bias VBIAS -replica {XS/MMD2 XS/MMX XS/MMT}\n"
    append text "instance XS wsd_scl_latch {D Q DN QN CK CK CKN CKN Q Q QN QN VBIAS VBIAS VDD VDD VSS VSS}\n"
    lassign [::wsd::desc::bias_text wsd_t_bias_inst $text wsd_scl_latch] rc msg
    list $rc [string match {wsd_t_bias_inst bias replica: no device XS/MMX in wsd_t_bias_inst (devices: XS/RRL1,*XS/MMT)} $msg]
} -result {1 1}

test describe-bad-instance-ports {an instance that leaves a sub-cell port unconnected is refused} -body {
    set text "$::wsd::desc::good\ninstance X1 wsd_scl_latch {D A DN AN CK A CKN AN Q Y QN YN VBIAS A VDD A}\n"
    lassign [::wsd::desc::read_text wsd_t_inst $text wsd_scl_latch] rc msg
    list $rc [string match {*instance X1 connects*wsd_scl_latch has ports D DN CK CKN Q QN VBIAS VDD VSS*} $msg]
} -result {1 1}

# ---- views follow the description
foreach cell [::wsd::cell::known] {
    test describe-lef-pins-$cell "$cell's committed LEF has its pins in the description's order with DIRECTION and USE from it" -body {
        set lef [exec cat [file join $::wsd::root cells $cell $cell.lef]]
        set got {}
        foreach {- name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $lef] {
            regexp {DIRECTION (\S+) ;} $body -> dir
            regexp {USE (\S+) ;} $body -> use
            lappend got [list $name $dir $use]
        }
        set want {}
        foreach p [::wsd::cell::ports $cell] {
            set i [::wsd::cell::port_info $cell $p]
            lappend want [list $p [string toupper [dict get $i direction]] [string toupper [dict get $i use]]]
        }
        list [expr {$got eq $want}] [regexp {NOWIREEXTENSIONATPIN} $lef] $got
    } -result [list 1 0 [lmap p [::wsd::cell::ports $cell] {
        set i [::wsd::cell::port_info $cell $p]
        list $p [string toupper [dict get $i direction]] [string toupper [dict get $i use]]
    }]]

    test describe-model-ports-$cell "$cell's Verilog model has the description's ports in order" -body {
        set v [exec cat [file join $::wsd::root cells $cell $cell.v]]
        regexp "module $cell \\((.*?)\\);" $v -> header
        set got {}
        foreach line [split $header \n] {
            if {[regexp {(input|output|inout)\s+(?:wire|reg)?\s*(\w+)} $line -> dir name]} { lappend got [list $name $dir] }
        }
        set want [lmap p [::wsd::cell::ports $cell] {list $p [dict get [::wsd::cell::port_info $cell $p] direction]}]
        expr {$got eq $want ? "equal" : "model $got, description $want"}
    } -result equal
}

test describe-no-cell-in-flow {no flow script, the Makefile or the CI names a cell, its port list or its default size} -body {
    set hits {}
    set files [concat [glob -directory [file join $::wsd::root flow] -- */*] \
        [list [file join $::wsd::root Makefile] [file join $::wsd::root .ci run]]]
    foreach f $files {
        if {[file isdirectory $f]} continue
        set t [exec cat $f]
        foreach cell [::wsd::cell::known] {
            if {[string first $cell $t] >= 0} { lappend hits "[file tail $f]: $cell" }
            # A list of supply ports only (a tap's or a fill's VDD VSS) is no cell's own.
            set ports [::wsd::cell::ports $cell]
            if {[llength [concat [::wsd::cell::ports_of_use $cell signal] [::wsd::cell::ports_of_use $cell analog]]]
                    && [string first [join $ports " "] $t] >= 0} { lappend hits "[file tail $f]: ports of $cell" }
        }
        if {[regexp {300e-6|16e-6|w=16u} $t]} { lappend hits "[file tail $f]: a default size" }
    }
    set hits
} -result {}

test describe-no-machine-path {no committed file names a folder of this machine (/work, /tmp, /opt, /home, /root): the kit through $PDK_ROOT, the rest relative} -body {
    set hits {}
    foreach f [split [exec git -C $::wsd::root ls-files] \n] {
        set p [file join $::wsd::root $f]
        if {![file isfile $p]} continue
        set fh [open $p r]; fconfigure $fh -translation binary; set t [read $fh]; close $fh
        if {[regexp {(^|[^A-Za-z0-9_$)\}])/(work|tmp|opt|home|root)/} $t m]} { lappend hits $f }
    }
    set hits
} -result {}

if {![info exists ::wsd::in_runner]} {cleanupTests}
