# Prepare both netlists for the netgen LVS gate (whetstone-div specification, §8.2).
#
# Usage: tclsh netgen_prepare.tcl EXTRACTED_SPICE SCHEMATIC_CDL TOPCELL RUNDIR
# Writes RUNDIR/layout_wrapped.spice and RUNDIR/schematic_wrapped.spice and
# prints the wrapper cell name on stdout. Exit 1 with a message on any input it
# cannot convert.
#
# Why:
# - netgen reads an M- or R-prefixed CDL device as its own primitive (pins
#   drain/gate/source/bulk), while Magic's extraction writes the kit devices
#   as X subcircuit calls (pins 1..4); the two never match. Both sides are
#   rewritten to the X form, so the setup file's per-device rules (1 % W/L
#   tolerance, parallel merge) apply to both.
# - netgen matches top-cell pins by name, so two ports swapped on a .subckt
#   line still match. Each side gets a wrapper that instantiates TOPCELL by
#   position with the schematic's port list; a swap on either side then
#   fails pin matching.
# - netgen guesses the format of a file named .cdl from its first line and
#   can refuse it: the outputs are always named .spice.
# - A device without W or L would not be compared: refused.

# Kit devices whose W and L the setup file compares.
set kit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh}

proc fail {msg} {
    puts stderr "netgen LVS gate FAIL: $msg"
    exit 1
}

# Read a SPICE/CDL file into logical lines (continuations joined).
proc read_logical_lines {path} {
    if {![file isfile $path]} { fail "netlist not found: $path" }
    if {[catch {open $path r} fh]} { fail "cannot read $path: $fh" }
    set text [read $fh]
    close $fh
    set lines {}
    set lineno 0
    foreach raw [split $text \n] {
        incr lineno
        set line [string trimright $raw "\r \t"]
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} { fail "$path:$lineno: continuation line with nothing before it" }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $lineno $line]
    }
    return $lines
}

proc param_keys {tokens} {
    set keys {}
    foreach t $tokens {
        if {[regexp {^([^=]+)=} $t -> k]} { lappend keys [string tolower $k] }
    }
    return $keys
}

# Lower-case the parameter names (W= -> w=) so both sides name them alike.
proc lower_params {tokens} {
    set out {}
    foreach t $tokens {
        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { lappend out "[string tolower $k]=$v" } else { lappend out $t }
    }
    return $out
}

proc require_wl {path lineno tokens model} {
    set keys [param_keys $tokens]
    foreach need {w l} {
        if {$need ni $keys} { fail "$path:$lineno: $model device without $need= (it would not be compared)" }
    }
}

# Convert one netlist; return [list converted_lines subckt_dict] where
# subckt_dict maps lower-case cell name -> [list name_as_written port_list].
proc convert {path} {
    global kit_devices
    set out {}
    set subckts [dict create]
    foreach entry [read_logical_lines $path] {
        lassign $entry lineno line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} { lappend out $line; continue }
        if {[string first "\$" $trimmed] >= 0} { fail "$path:$lineno: '\$' (CDL comment or model syntax) not handled: $trimmed" }
        set tokens [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $tokens 0]]
        switch -glob -- $first {
            .subckt {
                set name [lindex $tokens 1]
                if {$name eq ""} { fail "$path:$lineno: .subckt without a name" }
                set ports {}
                foreach t [lrange $tokens 2 end] {
                    if {[string first = $t] >= 0} break
                    lappend ports $t
                }
                if {[dict exists $subckts [string tolower $name]]} { fail "$path:$lineno: subcircuit $name defined twice" }
                dict set subckts [string tolower $name] [list $name $ports]
                lappend out $trimmed
            }
            .ends - .global { lappend out $trimmed }
            .end {
                # Dropped: netgen stops reading at .end, and the wrapper is appended.
            }
            .* { fail "$path:$lineno: control card not handled: $trimmed" }
            m* {
                # Mname d g s b model params
                set model [lindex $tokens 5]
                if {[llength $tokens] < 6 || [string first = $model] >= 0} { fail "$path:$lineno: MOS line needs 4 nodes and a model: $trimmed" }
                require_wl $path $lineno $tokens $model
                lappend out [join [concat [list X[lindex $tokens 0]] [lower_params [lrange $tokens 1 end]]]]
            }
            r* {
                # CDL form of the kit: Rname a b substrate model params
                set model [lindex $tokens 4]
                if {[llength $tokens] < 5 || [string first = $model] >= 0 || [string is double -strict $model]
                        || [regexp {^[0-9.]} $model]} {
                    fail "$path:$lineno: resistor must be 'Rname a b substrate model w= l=' (kit device form): $trimmed"
                }
                require_wl $path $lineno $tokens $model
                lappend out [join [concat [list X[lindex $tokens 0]] [lower_params [lrange $tokens 1 end]]]]
            }
            x* {
                set cell ""
                foreach t [lrange $tokens 1 end] {
                    if {[string first = $t] >= 0} break
                    set cell $t
                }
                if {[string tolower $cell] in $kit_devices} { require_wl $path $lineno $tokens $cell }
                lappend out [join [lower_params $tokens]]
            }
            default { fail "$path:$lineno: element type not handled by the gate: $trimmed" }
        }
    }
    return [list $out $subckts]
}

if {$argc != 4} {
    puts stderr "usage: tclsh netgen_prepare.tcl EXTRACTED_SPICE SCHEMATIC_CDL TOPCELL RUNDIR"
    exit 2
}
lassign $argv ext_path sch_path topcell rundir

lassign [convert $ext_path] ext_lines ext_cells
lassign [convert $sch_path] sch_lines sch_cells
set key [string tolower $topcell]
if {![dict exists $sch_cells $key]} { fail "schematic $sch_path has no .subckt $topcell" }
if {![dict exists $ext_cells $key]} { fail "extracted netlist $ext_path has no .subckt $topcell" }
lassign [dict get $sch_cells $key] sch_name ports
lassign [dict get $ext_cells $key] ext_name ext_ports
if {[llength $ports] == 0} { fail "schematic .subckt $topcell has no ports" }
if {[llength [lsort -unique $ports]] != [llength $ports]} { fail "schematic .subckt $topcell repeats a port: $ports" }
if {[llength $ext_ports] != [llength $ports]} {
    fail "port counts differ: extracted $topcell has [llength $ext_ports] ($ext_ports), schematic [llength $ports] ($ports)"
}

set wrap wsd_lvs_wrap_$topcell
foreach cells [list $ext_cells $sch_cells] {
    if {[dict exists $cells [string tolower $wrap]]} { fail "wrapper name $wrap already used in an input netlist" }
}

proc write_wrapped {path lines cell wrap ports} {
    set fh [open $path w]
    puts $fh [join $lines \n]
    puts $fh ""
    puts $fh "* Positional wrapper added by flow/lvs/netgen_prepare.tcl: ports in the"
    puts $fh "* schematic's .subckt order, so a port swap on either side fails pin matching."
    puts $fh ".subckt $wrap [join $ports]"
    puts $fh "X1 [join $ports] $cell"
    puts $fh ".ends"
    puts $fh ".end"
    close $fh
}

file mkdir $rundir
write_wrapped [file join $rundir layout_wrapped.spice] $ext_lines $ext_name $wrap $ports
write_wrapped [file join $rundir schematic_wrapped.spice] $sch_lines $sch_name $wrap $ports
puts $wrap
