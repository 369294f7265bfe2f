# Each row cell's width and area beside the kit cell of the same function
# and drive (whetstone-div specification, §3, "comparison with the kit"),
# as markdown on stdout; `make row-area` installs it as lib/area.md.
#
#   tclsh flow/row/area_table.tcl --command TEXT CELL.lef ...
#
# The figures are what OpenROAD, the block flow's LEF reader, reads: one
# `openroad -no_init -exit` run reads the kit's tech LEF, lib/wsd_site.lef,
# each row cell's LEF and the kit's standard-cell LEF, and prints every
# macro's SIZE and SITE in database units (odb getWidth, getHeight,
# getSite). Cell CELL comes from CELL.lef (the file's name), its kit cell
# from flow/row/kit_equivalents.tcl. Exit 1, naming the cause, on: no
# openroad; any OpenROAD warning or error (a garbled LEF: OpenROAD discards
# it); a LEF without its MACRO; a missing SIZE (OpenROAD reads 0 x 0); a row
# cell not on wsd_site or not a whole number of sites; a row cell without
# an entry in kit_equivalents.tcl; a kit cell missing from the kit's LEF.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $here kit_equivalents.tcl]
source [file join $::wsd::root config row_template.tcl]
set site_name $::wsd::row::site_name

proc fail {msg} {
    puts stderr "area_table: FAIL: $msg"
    exit 1
}
proc usage {} {
    puts stderr "usage: tclsh flow/row/area_table.tcl --command TEXT CELL.lef ..."
    exit 2
}

set command ""
set lefs {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -glob -- $a {
        --command { set command [lindex $argv [incr i]] }
        -* { usage }
        default { lappend lefs $a }
    }
}
if {$command eq "" || ![llength $lefs]} usage

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set kitref [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
set tech_lef [file join $kitref sg13g2_tech.lef]
set kit_lef [file join $kitref sg13g2_stdcell.lef]
set site_lef [file join $::wsd::root lib wsd_site.lef]
foreach f [concat [list $tech_lef $kit_lef $site_lef] $lefs] {
    if {![file isfile $f]} { fail "LEF not found: $f" }
}
set cells {}
foreach f $lefs {
    set c [file rootname [file tail $f]]
    if {$c in $cells} { fail "two LEFs of cell $c" }
    if {[catch {::wsd::kit::equivalent $c} msg]} { fail $msg }
    lappend cells $c
}
if {[auto_execok openroad] eq ""} { fail "openroad not found on PATH (the table is OpenROAD's reading of the LEFs)" }

# ---- OpenROAD reads the LEFs and prints each macro (file index, name,
# width, height, site, site width, site height, database units per um).
set lines {}
lappend lines {proc emit {idx} {
    set lib [lindex [[ord::get_db] getLibs] end]
    foreach m [$lib getMasters] {
        set s [$m getSite]
        if {$s eq "NULL"} { set site {- 0 0} } else { set site [list [$s getName] [$s getWidth] [$s getHeight]] }
        puts "WSD MASTER $idx [$m getName] [$m getWidth] [$m getHeight] $site [$lib getDbUnitsPerMicron]"
    }
}}
lappend lines [list read_lef $tech_lef] [list read_lef $site_lef]
set i 0
foreach f $lefs { lappend lines [list read_lef $f] "emit $i"; incr i }
lappend lines [list read_lef $kit_lef] "emit kit"
set fh [file tempfile script area_table.tcl]
puts $fh [join $lines \n]
close $fh
set rc [catch {exec openroad -no_init -exit $script 2>@1} out]
file delete $script
set problems [lsearch -all -inline -regexp [split $out \n] {^\s*(\[(WARNING|ERROR)|Error)}]
if {[llength $problems]} { fail "OpenROAD reading the LEFs:\n  [join $problems "\n  "]" }
if {$rc} { fail "openroad exited with an error:\n$out" }

set got [dict create]
foreach line [split $out \n] {
    if {[regexp {^WSD MASTER (\S+) (\S+) (\d+) (\d+) (\S+) (\d+) (\d+) (\d+)$} $line -> idx name w h site sw sh dbu]} {
        dict set got $idx $name [dict create w $w h $h site $site sw $sw sh $sh dbu $dbu]
    }
}

# ---- the figures of each row cell and its kit cell
set rows {}
set i 0
foreach c $cells f $lefs {
    if {![dict exists $got $i $c]} { fail "$f holds no MACRO $c" }
    set m [dict get $got $i $c]
    incr i
    dict with m {}
    if {$w == 0 || $h == 0} { fail "$c: no SIZE in $f (OpenROAD reads $w x $h)" }
    if {$site ne $site_name} { fail "$c: SITE '$site' in $f, not $site_name" }
    if {$w % $sw} { fail "$c: width [expr {double($w) / $dbu}] um is not a whole number of $site_name sites ([expr {double($sw) / $dbu}] um)" }
    set row [dict create cell $c sites [expr {$w / $sw}] w_um [expr {double($w) / $dbu}] \
        area [expr {double($w) * $h / $dbu / $dbu}] kit [::wsd::kit::equivalent $c] note [::wsd::kit::note $c]]
    set site_um [list [expr {double($sw) / $dbu}] [expr {double($sh) / $dbu}]]
    set k [dict get $row kit]
    if {$k ne ""} {
        if {![dict exists $got kit $k]} { fail "$c: kit cell $k is not a MACRO of $kit_lef (flow/row/kit_equivalents.tcl)" }
        set km [dict get $got kit $k]
        if {[dict get $km sw] == 0} { fail "kit cell $k has no SITE in $kit_lef" }
        set kit_site [list [dict get $km site] [expr {double([dict get $km sw]) / [dict get $km dbu]}] [expr {double([dict get $km sh]) / [dict get $km dbu]}]]
        dict set row kit_sites [expr {double([dict get $km w]) / [dict get $km sw]}]
        dict set row kit_area [expr {double([dict get $km w]) * [dict get $km h] / [dict get $km dbu] / [dict get $km dbu]}]
        dict set row ratio [expr {[dict get $row area] / [dict get $row kit_area]}]
    }
    lappend rows $row
}

# The rows of largest and smallest ratio; on a tie the first in the table
# (the line then says how many share it).
proc pick {rows cmp} {
    set best ""
    foreach r $rows {
        if {![dict exists $r ratio]} continue
        if {$best eq "" || [expr [list [dict get $r ratio] $cmp [dict get $best ratio]]]} { set best $r }
    }
    return $best
}

# ---- markdown
proc num {v {f %.4f}} { format $f $v }
puts "# Row cells beside the kit's cells: area"
puts ""
puts "Command: `$command`; table written [clock format [clock seconds] -format %Y-%m-%d -gmt 1] (UTC)."
puts ""
puts "Each row cell's SIZE and SITE as OpenROAD reads its committed LEF, and its kit"
puts "cell's (its description's kit_cell: same function and drive) as OpenROAD"
puts "reads the kit's sg13g2_stdcell.lef, both after the kit's tech LEF. Row site"
set sites "$site_name [num [lindex $site_um 0] %.2f] x [num [lindex $site_um 1] %.2f] um"
if {[info exists kit_site]} { append sites "; kit site [lindex $kit_site 0] [num [lindex $kit_site 1] %.2f] x [num [lindex $kit_site 2] %.2f] um" }
puts "$sites."
puts "Row cells are tapless (the tap cell every tap_pitch_max, config/row_template.tcl);"
puts "the kit's cells hold their own well ties. Ratio: row cell area / kit cell area."
puts ""
puts "| cell | sites | width (um) | area (um^2) | kit cell | kit sites | kit area (um^2) | ratio |"
puts "|---|---|---|---|---|---|---|---|"
foreach r $rows {
    set cols [list [dict get $r cell] [dict get $r sites] [num [dict get $r w_um] %.2f] [num [dict get $r area]]]
    if {[dict exists $r ratio]} {
        lappend cols [dict get $r kit] [num [dict get $r kit_sites] %.0f] [num [dict get $r kit_area]] [num [dict get $r ratio] %.3f]
    } else {
        lappend cols "none" "-" "-" "-"
    }
    puts "| [join $cols { | }] |"
}
puts ""
set noted 0
foreach r $rows {
    if {[dict get $r note] ne ""} {
        puts "- [dict get $r cell]: [expr {[dict get $r kit] eq "" ? "" : "[dict get $r kit] "}][dict get $r note]."
        set noted 1
    }
}
if {$noted} { puts "" }
set above [lmap r $rows { expr {[dict exists $r ratio] && [dict get $r ratio] > 1.0 ? $r : [continue]} }]
if {[llength $above]} {
    puts "Above the kit's area:"
    puts ""
    foreach r $above {
        puts "- [dict get $r cell]: [num [dict get $r area]] um^2 against [dict get $r kit]'s [num [dict get $r kit_area]] um^2 (ratio [num [dict get $r ratio] %.3f])"
    }
} else {
    puts "No row cell is above its kit cell's area."
}
# "CELL (RATIO of KIT)", and how many other cells share that ratio.
proc picked {rows r} {
    set ties -1
    foreach o $rows {
        if {[dict exists $o ratio] && abs([dict get $o ratio] - [dict get $r ratio]) < 1e-9} { incr ties }
    }
    set t "[dict get $r cell] ([num [dict get $r ratio] %.3f] of [dict get $r kit]"
    if {$ties} { append t ", as $ties other cell[expr {$ties > 1 ? "s" : ""}]" }
    return "$t)"
}
set hi [pick $rows >]
set lo [pick $rows <]
if {$hi ne ""} {
    puts ""
    puts "Largest ratio: [picked $rows $hi]; smallest ratio: [picked $rows $lo]."
}
