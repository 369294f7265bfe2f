# Writes the schematic of a cell at a sizing, from the device list of its
# description (never from the layout), in the CDL form the kit's KLayout
# LVS reads: M- and R-prefixed devices, W summed over fingers. Sub-cells
# come first, each once, at the sizing the parent passes down.
#
#   tclsh flow/cell/write_cdl.tcl CELL ?PARAMS? > CELL.cdl
# PARAMS: a Tcl list of key value overrides. Exit 1 on an unknown cell or
# a bad parameter (named with the valid keys and ranges).

source [file join [file dirname [file normalize [info script]]] describe.tcl]

namespace eval ::wsd::cdl {}

# A value in um as CDL writes it: 4 -> 4u, 0.13 -> 0.13u.
proc ::wsd::cdl::um {v} { return "[format %.6g $v]u" }

# Device line: W/L (MOS) and w/l (rppd) in um, others plain.
proc ::wsd::cdl::device_line {dev} {
    lassign $dev name model nodes vals
    set parts [concat [list $name] $nodes [list $model]]
    dict for {k v} $vals {
        if {[string tolower $k] in {w l}} { set v [um $v] } else { set v [format %.6g $v] }
        lappend parts "$k=$v"
    }
    return [join $parts]
}

# The .SUBCKT block of CELL at PARAMS.
proc ::wsd::cdl::subckt {cell params} {
    set ports [::wsd::cell::ports $cell]
    set s "* $cell at sizing [::wsd::cell::sizing_id $cell $params]: [::wsd::cell::param_values $params]\n"
    append s ".SUBCKT $cell [join $ports]\n"
    foreach dev [::wsd::cell::devices $cell $params] { append s "[device_line $dev]\n" }
    foreach inst [::wsd::cell::instances $cell] {
        lassign $inst iname icell conn
        set nets [lmap p [::wsd::cell::ports $icell] {dict get $conn $p}]
        append s "$iname [join $nets] $icell\n"
    }
    append s ".ENDS $cell\n"
    return $s
}

proc ::wsd::cell::param_values {params} {
    set out {}
    dict for {k v} $params { lappend out "$k=$v" }
    return [join $out " "]
}

# The whole schematic: a header, each sub-cell once, then CELL.
proc ::wsd::cdl::schematic {cell params} {
    set s "* $cell schematic, written by flow/cell/write_cdl.tcl from cells/$cell/cell.tcl\n"
    append s "* (whetstone-div specification, \u00a78.2: a schematic not derived from the layout).\n"
    append s "* Ports: [join [::wsd::cell::ports $cell]]\n"
    set written {}
    foreach sub [::wsd::cell::subcells $cell] {
        append s "\n" [subckt $sub [::wsd::cell::subcell_params $sub $params]]
    }
    append s "\n" [subckt $cell $params]
    return $s
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh flow/cell/write_cdl.tcl CELL ?PARAMS?"
        exit 2
    }
    lassign $argv cell over
    if {[catch {::wsd::cell::params $cell $over} params]} {
        puts stderr "write_cdl: $params"
        exit 1
    }
    if {[catch {::wsd::cdl::schematic $cell $params} text]} {
        puts stderr "write_cdl: $text"
        exit 1
    }
    fconfigure stdout -encoding utf-8
    puts -nonewline $text
}
