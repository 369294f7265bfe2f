# The README's figure blocks, written from the committed tables: each figure
# of a simulation in the README is a copy of a table cell, with the digits
# the table prints, the table file it comes from and the command and date of
# the run that wrote it (the docs rule: a figure names the run that made it).
#
#   tclsh flow/doc/readme_figures.tcl --write README.md [--root DIR]
#   tclsh flow/doc/readme_figures.tcl --check README.md [--root DIR]
#
# A block is the text between a marker line
#   <!-- figures: NAME (written by flow/doc/readme_figures.tcl from the tables; do not edit) -->
# and the line
#   <!-- figures: end -->
# NAME scl: the SCL cells' tables (cells/<cell>/table.md: bench results,
# extracted output capacitance, input sensitivity and self-oscillation);
# NAME row: lib/area.md's ratios and the row cells' bench figures. The cells
# are those of the descriptions (flow/cell/describe.tcl), and what is said
# of each follows the sections its table has. --root DIR reads the tables
# under DIR (another copy of the project) instead of this project's.
#
# --write rewrites the text inside every block and leaves the rest of the
# README as it is. --check compares each block with what the tables give,
# word by word (line breaks do not count), and prints one line per figure
# that differs, naming the figure, the tables' value and the table.
# Exit 0 when every block equals the tables; 1 (naming the cause) when one
# differs, or when the check cannot run: a missing block, a missing or
# unreadable table, a table without the section, column or corner row the
# block needs, a cell that is not a number where one is expected. Exit 2 on
# bad arguments. Tests: tests/readme.test.

set here [file dirname [file normalize [info script]]]
namespace eval ::wsd {}
set ::wsd::root [file normalize [file join $here .. ..]]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config limits.tcl]

namespace eval ::wsd::doc {
    variable table_root $::wsd::root
    variable marker_note "(written by flow/doc/readme_figures.tcl from the tables; do not edit)"
    variable blocks {scl row}
    # The README is wrapped near this width, as the rest of it is.
    variable width 76
}

proc ::wsd::doc::fail {msg} { return -code error -errorcode {WSD DOC} $msg }

# ------------------------------------------------------------ tables

# A markdown file the flow writes, as a dict: file (its path relative to the
# table root), command and date (of its "Command: `...`; table written DATE"
# line) and sections, a list of dicts heading, prose (its lines outside
# tables) and tables (each header and rows, the cells of its `| ... |`
# lines).
proc ::wsd::doc::read_table {rel} {
    variable table_root
    set path [file join $table_root $rel]
    if {![file isfile $path] || [catch {open $path r} fh]} { fail "$rel: missing or unreadable" }
    set text [read $fh]
    close $fh
    if {![regexp -line {^Command: `([^`]+)`; table written (\d{4}-\d\d-\d\d)} $text -> command date]} {
        fail "$rel: no line \"Command: `...`; table written DATE\" (the run that made its figures)"
    }
    set sections {}
    set section [dict create heading "" prose {} tables {}]
    set table ""
    foreach line [split $text \n] {
        if {[string match "|*|" [string trim $line]]} {
            set cells [lmap c [split [string trim [string trim $line] |] |] { string trim $c }]
            if {$table eq ""} {
                set table [dict create header $cells rows {}]
            } elseif {![regexp {^[-: ]+$} [join $cells ""]]} {
                if {[llength $cells] != [llength [dict get $table header]]} {
                    fail "$rel: a row of [llength $cells] cells under a header of [llength [dict get $table header]]: $line"
                }
                dict lappend table rows $cells
            }
            continue
        }
        if {$table ne ""} { dict lappend section tables $table; set table "" }
        if {[regexp {^#+\s+(.*)$} $line -> heading]} {
            lappend sections $section
            set section [dict create heading [string trim $heading] prose {} tables {}]
        } else {
            dict lappend section prose $line
        }
    }
    if {$table ne ""} { dict lappend section tables $table }
    lappend sections $section
    dict create file $rel command $command date $date sections $sections
}

# The first section of DOC whose heading matches the regexp RE, or "" when
# there is none (a cell's table has the sections of the benches it ran).
proc ::wsd::doc::section {doc re} {
    foreach s [dict get $doc sections] {
        if {[regexp $re [dict get $s heading]]} { return $s }
    }
    return ""
}
proc ::wsd::doc::need_section {doc re what} {
    set s [section $doc $re]
    if {$s eq ""} { fail "[dict get $doc file]: no section \"$what\"" }
    return $s
}

# The table of section S that has column COLUMN, as a list of row dicts
# (header -> cell).
proc ::wsd::doc::rows {doc s column} {
    foreach t [dict get $s tables] {
        set header [dict get $t header]
        if {$column ni $header} continue
        return [lmap r [dict get $t rows] {
            set d [dict create]
            foreach h $header c $r { dict set d $h $c }
            set d
        }]
    }
    fail "[dict get $doc file]: section \"[dict get $s heading]\" has no table with a column \"$column\""
}

# One row per corner of CORNERS, in that order (the limits' corners, so a
# row missing or named otherwise fails rather than drops out).
proc ::wsd::doc::corner_rows {doc s rows corners} {
    set out {}
    foreach c $corners {
        set hit [lmap r $rows { expr {[dict get $r corner] eq $c ? $r : [continue]} }]
        if {[llength $hit] != 1} {
            fail "[dict get $doc file]: section \"[dict get $s heading]\" has [llength $hit] rows for corner $c, not one"
        }
        lappend out [lindex $hit 0]
    }
    return $out
}

# A cell's value as the table prints it, checked to be a number (with an
# optional comparison before it and a unit such as "ps", "uA" or "% of VDD"
# after it): {NUMBER UNIT}, the number with its digits and sign as printed.
proc ::wsd::doc::number {doc where text} {
    if {![regexp {^((?:[<>]=? )?[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?: ((?:%|[A-Za-z]+)(?: of [A-Za-z]+)?))?$} $text -> n unit]} {
        fail "[dict get $doc file]: $where: \"$text\" is not a number"
    }
    list $n $unit
}

# The values of COLUMN over ROWS as one figure, "V1 / V2 UNIT", the unit
# from the cells or, when they print none, from the header's "(UNIT)".
proc ::wsd::doc::series {doc s rows column {unit ""}} {
    set nums {}
    set units {}
    foreach r $rows {
        if {![dict exists $r $column]} { fail "[dict get $doc file]: section \"[dict get $s heading]\" has no column \"$column\"" }
        set where "section \"[dict get $s heading]\", [expr {[dict exists $r corner] ? "row [dict get $r corner], " : ""}]column \"$column\""
        lassign [number $doc $where [dict get $r $column]] n u
        lappend nums $n
        lappend units $u
    }
    if {[llength [lsort -unique $units]] != 1} {
        fail "[dict get $doc file]: section \"[dict get $s heading]\", column \"$column\": units differ between rows ([join $units {, }])"
    }
    set u [lindex $units 0]
    if {$u eq ""} { set u $unit }
    string trim "[join $nums { / }] $u"
}

# "LABEL (UNIT)" -> {LABEL UNIT}; a header without a unit -> {HEADER ""}.
proc ::wsd::doc::label_unit {header} {
    if {[regexp {^(.*\S) \(([^()]+)\)$} $header -> label unit]} { return [list $label $unit] }
    list $header ""
}

# ------------------------------------------------------------ block text
# A block is built as a list of pieces, {text STRING} or {figure STRING
# FILE}, so the check can tell a figure (and the table it comes from) from
# the words around it.
proc ::wsd::doc::say {args} {
    upvar pieces pieces
    lappend pieces [list text [join $args ""]]
}
proc ::wsd::doc::fig {doc value} {
    upvar pieces pieces
    lappend pieces [list figure $value [dict get $doc file]]
}
# The run that made a table: its file, command and date (a figure too: a
# README naming another run or date fails).
proc ::wsd::doc::run_of {doc} {
    return "(`[dict get $doc file]`, `[dict get $doc command]`, table written [dict get $doc date])"
}

# A cell's sub-cells before it (a divider after the latch it is built of).
proc ::wsd::doc::ordered {cells} {
    set out {}
    foreach c $cells {
        foreach s [concat [::wsd::cell::subcells $c] [list $c]] {
            if {$s in $cells && $s ni $out} { lappend out $s }
        }
    }
    return $out
}

proc ::wsd::doc::scl_block {} {
    set corners [dict get $::wsd::limits scl_table_corners]
    set pieces {}
    set first 1
    foreach cell [ordered [::wsd::cell::known scl]] {
        set doc [read_table [file join cells $cell table.md]]
        set res [need_section $doc {: ngspice bench results$} "CELL: ngspice bench results"]
        set rows [corner_rows $doc $res [rows $doc $res corner] $corners]
        if {!$first} { say "\n" }
        set first 0
        say "- $cell "
        fig $doc [run_of $doc]
        say ", [join $corners { / }]: "
        # Every column of the results, as the table heads it.
        set sep ""
        foreach h [dict keys [lindex $rows 0]] {
            if {$h eq "corner"} continue
            lassign [label_unit $h] label unit
            say $sep "$label "
            fig $doc [series $doc $res $rows $h $unit]
            set sep ", "
            if {$label eq "maximum toggle rate"} {
                # Which circuit divided: the cell itself, or copies of it.
                if {![regexp {sine clock at which (.+?) \(cells/[^)]*\) divides correctly} [join [dict get $res prose] \n] -> circuit]} {
                    fail "[dict get $doc file]: section \"[dict get $res heading]\" does not say which circuit its maximum toggle rate is of"
                }
                say " ($circuit, sine clock)"
            }
        }
        set caps [need_section $doc {: extracted capacitance of the output pair$} "CELL: extracted capacitance of the output pair"]
        if {![regexp -line {^Command: `([^`]+)`} [join [dict get $caps prose] \n] -> caps_command]} {
            fail "[dict get $doc file]: section \"[dict get $caps heading]\" names no command"
        }
        say "; extracted capacitance of the output pair (`$caps_command`, in the same table)"
        set crow [rows $doc $caps mismatch\ (%)]
        if {[llength $crow] != 1} { fail "[dict get $doc file]: section \"[dict get $caps heading]\": [llength $crow] rows, not one" }
        set sep " "
        foreach h [dict keys [lindex $crow 0]] {
            lassign [label_unit $h] label unit
            if {$label eq "target"} continue
            say $sep "$label "
            fig $doc [series $doc $caps $crow $h $unit]
            set sep ", "
        }
        set sens [section $doc {^Input sensitivity and self-oscillation$}]
        if {$sens ne ""} { sens_text $doc $sens $corners }
        say "."
    }
    return $pieces
}

# The input sensitivity (least amplitude per side at each clock frequency)
# and the self-oscillation of a divider's table.
proc ::wsd::doc::sens_text {doc s corners} {
    upvar pieces pieces
    set freq_col "clock frequency (GHz)"
    set rows [rows $doc $s $freq_col]
    say "; input sensitivity, the least sine amplitude per side that divides,"
    set sep ""
    foreach c $corners {
        set col "least amplitude per side, $c (mV)"
        say $sep " at $c "
        set sep ";"
        set listed {}
        set refused {}
        foreach r $rows {
            if {![dict exists $r $col]} { fail "[dict get $doc file]: section \"[dict get $s heading]\" has no column \"$col\"" }
            if {![regexp {^([0-9.]+)(?: \((.*)\))?$} [dict get $r $freq_col] -> f note]} {
                fail "[dict get $doc file]: section \"[dict get $s heading]\", column \"$freq_col\": \"[dict get $r $freq_col]\" is not a number"
            }
            set v [dict get $r $col]
            if {[string match "not run:*" $v]} continue
            if {[string match "does not divide*" $v]} { dict lappend refused $v $f; continue }
            lassign [number $doc "section \"[dict get $s heading]\", row $f GHz, column \"$col\"" $v] n
            set at "$n mV at $f GHz"
            if {[regexp {^(maximum toggle rate)} $note -> what]} { append at " ($what)" }
            lappend listed $at
        }
        if {![llength $listed]} { fail "[dict get $doc file]: section \"[dict get $s heading]\": no amplitude at $c" }
        set i 0
        foreach at $listed {
            if {$i} { say ", " }
            fig $doc $at
            incr i
        }
        dict for {why fs} $refused {
            say ", $why at "
            fig $doc "[join $fs {, }] GHz"
        }
    }
    set osc_col "self-oscillation, output (GHz)"
    set orows [corner_rows $doc $s [rows $doc $s $osc_col] $corners]
    say "; with no input it self-oscillates at "
    fig $doc [series $doc $s $orows $osc_col GHz]
    say " (output, [join $corners { / }])"
}

proc ::wsd::doc::row_block {} {
    set corners [dict get $::wsd::limits row_sim_corners]
    set pieces {}
    set cells [::wsd::cell::known row_logic]
    lappend cells {*}[::wsd::cell::known row_physical]

    # The area beside the kit: cells grouped by ratio, in the table's order.
    set doc [read_table [file join lib area.md]]
    set s [section $doc {^Row cells beside the kit's cells}]
    if {$s eq ""} { fail "lib/area.md: no section \"Row cells beside the kit's cells: area\"" }
    set by_ratio [dict create]
    set kitless {}
    foreach r [rows $doc $s ratio] {
        set c [dict get $r cell]
        if {[dict get $r ratio] eq "-" && [dict get $r {kit cell}] eq "none"} { lappend kitless $c; continue }
        lassign [number $doc "row $c, column \"ratio\"" [dict get $r ratio]] n
        dict lappend by_ratio $n $c
    }
    foreach c $cells {
        if {$c ni [concat {*}[dict values $by_ratio]] && $c ni $kitless} { fail "lib/area.md: no row for cell $c" }
    }
    say "Area over that of the kit cell of the same function and drive "
    fig $doc [run_of $doc]
    say ": "
    set sep ""
    dict for {n group} $by_ratio {
        say $sep
        fig $doc $n
        say " ([join $group {, }])"
        set sep "; "
    }
    if {[llength $kitless]} { say "; no kit cell for [join $kitless {, }]" }
    say ".\n"

    # Each cell by the benches its table holds, logic cells first.
    set kinds {
        {^Logic bench}   logic_text
        {^Divider bench} divider_text
        {^Decap bench}   decap_text
        {^Tie bench}     tie_text
    }
    set docs [dict create]
    foreach c $cells { dict set docs $c [read_table [file join cells $c table.md]] }
    set told {}
    foreach {re writer} $kinds {
        foreach c [lsort $cells] {
            set doc [dict get $docs $c]
            set s [section $doc $re]
            if {$s eq ""} continue
            say "\n- $c "
            fig $doc [run_of $doc]
            say ", [join $corners { / }]: "
            $writer $doc $s $corners
            say "."
            lappend told $c
        }
    }
    # A cell with devices has a bench; a table without one lost its section.
    foreach c $cells {
        if {$c ni $told && [llength [::wsd::cell::flat_devices $c [::wsd::cell::params $c {}]]]} {
            fail "cells/$c/table.md: no bench section (Logic bench, Divider bench, Decap bench or Tie bench) for a cell with devices"
        }
    }
    return $pieces
}

proc ::wsd::doc::logic_text {doc s corners} {
    upvar pieces pieces
    set rows [rows $doc $s arc]
    set arcs {}
    foreach r $rows { if {[dict get $r arc] ni $arcs} { lappend arcs [dict get $r arc] } }
    say "delay (input 50 % to output 50 %)"
    set sep " "
    foreach a $arcs {
        set of_arc [lmap r $rows { expr {[dict get $r arc] eq $a ? $r : [continue]} }]
        set arow [corner_rows $doc $s $of_arc $corners]
        say $sep "$a "
        fig $doc [series $doc $s $arow delay]
        set sep ", "
    }
}

proc ::wsd::doc::divider_text {doc s corners} {
    upvar pieces pieces
    set rows [corner_rows $doc $s [rows $doc $s {maximum toggle rate}] $corners]
    say "clock to output"
    set sep " "
    foreach h [dict keys [lindex $rows 0]] {
        if {![string match "* -> *" $h]} continue
        say $sep "$h "
        fig $doc [series $doc $s $rows $h]
        set sep ", "
    }
    if {$sep eq " "} { fail "[dict get $doc file]: section \"[dict get $s heading]\" has no clock-to-output column (\"CLOCK rise -> OUTPUT ...\")" }
    say "; maximum toggle rate "
    fig $doc [series $doc $s $rows {maximum toggle rate}]
    say ", the next step failing at "
    fig $doc [series $doc $s $rows {next step fails at}]
}

proc ::wsd::doc::decap_text {doc s corners} {
    upvar pieces pieces
    set rows [corner_rows $doc $s [rows $doc $s {supply current}] $corners]
    say "supply current "
    fig $doc [series $doc $s $rows {supply current}]
    say ", capacitance"
    set sep " "
    foreach h [dict keys [lindex $rows 0]] {
        if {![regexp {^(?:capacitance )?at (.+)$} $h -> f]} continue
        say $sep
        fig $doc [series $doc $s $rows $h]
        say " at $f"
        set sep " and "
    }
    if {$sep eq " "} { fail "[dict get $doc file]: section \"[dict get $s heading]\" has no capacitance column (\"capacitance at F\")" }
}

proc ::wsd::doc::tie_text {doc s corners} {
    upvar pieces pieces
    set rows [corner_rows $doc $s [rows $doc $s level] $corners]
    set outputs [lsort -unique [lmap r $rows { dict get $r output }]]
    say "output [join $outputs {, }] at "
    fig $doc [series $doc $s $rows level]
    say ", off the model's level by "
    fig $doc [series $doc $s $rows {off by}]
}

# ------------------------------------------------------------ text and words

# The pieces' text, wrapped to the README's width: a `code span` is kept on
# one line, and a line never starts with a word markdown would read as a
# list item, a quote or a heading.
proc ::wsd::doc::wrap {pieces} {
    variable width
    set text [join [lmap p $pieces { lindex $p 1 }] ""]
    set out {}
    foreach para [split $text \n] {
        if {$para eq ""} { lappend out ""; continue }
        set indent [expr {[string match "- *" $para] ? "  " : ""}]
        set lines {}
        set line ""
        foreach w [regexp -all -inline {(?:[^\s`]*`[^`]*`)+[^\s`]*|\S+} $para] {
            if {$line ne "" && [string length "$line $w"] > $width} {
                while {[regexp {^(?:[>#]|[-+*]$|[0-9]+[.)]$)} $w]} {
                    # pull the line's last word down with it
                    set i [string last " " $line]
                    if {$i <= [string length $indent]} break
                    set w "[string range $line $i+1 end] $w"
                    set line [string range $line 0 $i-1]
                }
                lappend lines $line
                set line "$indent$w"
            } elseif {$line eq ""} {
                set line $w
            } else {
                append line " $w"
            }
        }
        if {$line ne ""} { lappend lines $line }
        lappend out {*}$lines
    }
    join $out \n
}

# The words of TEXT for the comparison: runs of non-space, with the
# punctuation ( ) , ; : and a sentence's full stop as words of their own
# (so "V)," and "ps." end a figure at V and ps).
# Returns {WORDS STARTS ENDS NORMAL}: each word's first and last index in
# NORMAL, the text with its whitespace runs made one space.
proc ::wsd::doc::words {text} {
    set normal [string trim [regsub -all {\s+} $text " "]]
    set words {}; set starts {}; set ends {}
    foreach span [regexp -all -inline -indices {[^\s(),;:]+|[(),;:]} $normal] {
        lassign $span a b
        set w [string range $normal $a $b]
        if {[string length $w] > 1 && [string index $w end] eq "."} {
            lappend words [string range $w 0 end-1] .
            lappend starts $a $b
            lappend ends [expr {$b - 1}] $b
            continue
        }
        lappend words $w
        lappend starts $a
        lappend ends $b
    }
    list $words $starts $ends $normal
}

# Word lists of the pieces, each word tagged with the index of its figure
# piece (-1 for the words around figures).
proc ::wsd::doc::piece_words {pieces} {
    set text ""
    set owner {}
    set i 0
    foreach p $pieces {
        set t [lindex $p 1]
        set tag [expr {[lindex $p 0] eq "figure" ? $i : -1}]
        append text $t
        foreach ch [split $t ""] { lappend owner $tag }
        incr i
    }
    # The owner of each character of the normalized text: whitespace runs
    # collapse, so walk both together.
    set norm_owner {}
    set prev_space 1
    set k 0
    foreach ch [split $text ""] {
        if {[string is space $ch]} {
            if {!$prev_space} { lappend norm_owner -1 }
            set prev_space 1
        } else {
            lappend norm_owner [lindex $owner $k]
            set prev_space 0
        }
        incr k
    }
    lassign [words $text] w st en normal
    set tags [lmap a $st { lindex $norm_owner $a }]
    list $w $tags $st $en $normal
}

# Longest common subsequence of two word lists: for each word of A the
# index of its partner in B, or -1.
proc ::wsd::doc::align {a b} {
    set n [llength $a]
    set m [llength $b]
    # Equal head and tail are matched without the table (the usual case:
    # one figure changed).
    set match [lrepeat $n -1]
    set lo 0
    while {$lo < $n && $lo < $m && [lindex $a $lo] eq [lindex $b $lo]} { lset match $lo $lo; incr lo }
    set hi_a [expr {$n - 1}]
    set hi_b [expr {$m - 1}]
    while {$hi_a >= $lo && $hi_b >= $lo && [lindex $a $hi_a] eq [lindex $b $hi_b]} {
        lset match $hi_a $hi_b; incr hi_a -1; incr hi_b -1
    }
    set sa [lrange $a $lo $hi_a]
    set sb [lrange $b $lo $hi_b]
    set na [llength $sa]
    set nb [llength $sb]
    if {!$na || !$nb} { return $match }
    # L(i,j): the LCS length of sa[i..] and sb[j..], row by row from the end.
    set next [lrepeat [expr {$nb + 1}] 0]
    set table [list]
    for {set i [expr {$na - 1}]} {$i >= 0} {incr i -1} {
        set row [lrepeat [expr {$nb + 1}] 0]
        set wa [lindex $sa $i]
        for {set j [expr {$nb - 1}]} {$j >= 0} {incr j -1} {
            if {$wa eq [lindex $sb $j]} {
                lset row $j [expr {[lindex $next $j+1] + 1}]
            } else {
                set x [lindex $next $j]
                set y [lindex $row $j+1]
                lset row $j [expr {$x > $y ? $x : $y}]
            }
        }
        set table [linsert $table 0 $row]
        set next $row
    }
    lappend table [lrepeat [expr {$nb + 1}] 0]
    set i 0; set j 0
    while {$i < $na && $j < $nb} {
        if {[lindex $sa $i] eq [lindex $sb $j]} {
            lset match [expr {$lo + $i}] [expr {$lo + $j}]
            incr i; incr j
        } elseif {[lindex $table $i+1 $j] >= [lindex $table $i $j+1]} {
            incr i
        } else {
            incr j
        }
    }
    return $match
}

# The differences of a README block (TEXT) from the tables' PIECES, one line
# each: a figure as "README's" where the tables give "tables'" (FILE), and
# any other words the same way.
proc ::wsd::doc::differences {readme name text pieces} {
    lassign [piece_words $pieces] ew tags est een enorm
    lassign [words $text] aw ast aen anorm
    set match [align $ew $aw]
    set n [llength $ew]
    set m [llength $aw]
    # Stretches {a0 a1} of the tables' words not matched in the README; an
    # empty one (a1 = a0 - 1) where the README has words of its own before
    # the word a0.
    set stretches {}
    set last_j -1
    set i 0
    while {$i <= $n} {
        set j [expr {$i < $n ? [lindex $match $i] : $m}]
        if {$j >= 0} {
            if {$j > $last_j + 1} { lappend stretches [list $i [expr {$i - 1}]] }
            set last_j $j
            incr i
            continue
        }
        set k $i
        while {$k < $n && [lindex $match $k] < 0} { incr k }
        lappend stretches [list $i [expr {$k - 1}]]
        set i $k
        # the README's words up to the next match belong to this stretch
        set last_j [expr {($k < $n ? [lindex $match $k] : $m) - 1}]
    }
    # Each stretch widened to the whole figures it touches (a number inside
    # "8.02 / 7.10 GHz" names the figure), stretches that then overlap
    # merged.
    set widened {}
    foreach st $stretches {
        lassign $st a0 a1
        set touched [lsearch -all -inline -not -exact [lrange $tags $a0 $a1] -1]
        if {$a1 < $a0 && $a0 > 0 && $a0 < $n && [lindex $tags $a0-1] >= 0 && [lindex $tags $a0-1] == [lindex $tags $a0]} {
            set touched [list [lindex $tags $a0]]
        }
        foreach t $touched {
            set all [lsearch -all -exact $tags $t]
            set a0 [expr {min($a0, [lindex $all 0])}]
            set a1 [expr {max($a1, [lindex $all end])}]
        }
        if {[llength $widened] && $a0 <= [lindex $widened end 1]} {
            lset widened end 1 [expr {max($a1, [lindex $widened end 1])}]
            lset widened end 2 [lsort -unique -integer [concat [lindex $widened end 2] $touched]]
        } else {
            lappend widened [list $a0 $a1 [lsort -unique -integer $touched]]
        }
    }
    set out {}
    foreach st $widened {
        lassign $st a0 a1 touched
        # the README's words between the matched words just outside
        set b0 0
        for {set x [expr {$a0 - 1}]} {$x >= 0} {incr x -1} {
            if {[lindex $match $x] >= 0} { set b0 [expr {[lindex $match $x] + 1}]; break }
        }
        set b1 [expr {$m - 1}]
        for {set x [expr {$a1 + 1}]} {$x < $n} {incr x} {
            if {[lindex $match $x] >= 0} { set b1 [expr {[lindex $match $x] - 1}]; break }
        }
        set want [expr {$a1 >= $a0 ? [string range $enorm [lindex $est $a0] [lindex $een $a1]] : ""}]
        set got [expr {$b1 >= $b0 ? [string range $anorm [lindex $ast $b0] [lindex $aen $b1]] : ""}]
        if {[llength $touched]} {
            set files [lsort -unique [lmap t $touched { lindex $pieces $t 2 }]]
            lappend out "$readme block $name: \"$got\" where the tables give \"$want\" ([join $files {, }])"
        } else {
            lappend out "$readme block $name: \"$got\" where the text the tables give is \"$want\""
        }
    }
    return $out
}

# ------------------------------------------------------------ the README

# The README's lines and its blocks: a dict NAME -> {first last} (the
# marker lines' indices). A block opened and not closed, closed and not
# opened, named twice or unknown fails.
proc ::wsd::doc::find_blocks {readme lines} {
    variable blocks
    set found [dict create]
    set open ""
    set i 0
    foreach line $lines {
        if {[regexp {^<!-- figures: end -->$} $line]} {
            if {$open eq ""} { fail "$readme line [expr {$i + 1}]: a block end with no block open" }
            dict set found $open [list $start $i]
            set open ""
        } elseif {[regexp {^<!-- figures: (\S+)} $line -> name]} {
            if {$open ne ""} { fail "$readme line [expr {$i + 1}]: block $name opens inside block $open" }
            if {$name ni $blocks} { fail "$readme line [expr {$i + 1}]: block \"$name\" is none of [join $blocks {, }]" }
            if {[dict exists $found $name]} { fail "$readme: block $name twice" }
            set open $name
            set start $i
        }
        incr i
    }
    if {$open ne ""} { fail "$readme: block $open has no end line (<!-- figures: end -->)" }
    foreach b $blocks {
        if {![dict exists $found $b]} { fail "$readme: no block $b (a line \"<!-- figures: $b ...\" and \"<!-- figures: end -->\")" }
    }
    return $found
}

proc ::wsd::doc::pieces_of {name} {
    switch -- $name {
        scl { scl_block }
        row { row_block }
    }
}

proc ::wsd::doc::usage {msg} {
    puts stderr "readme_figures: $msg"
    puts stderr "usage: tclsh flow/doc/readme_figures.tcl --write|--check README.md \[--root DIR\]"
    exit 2
}

set mode ""
set readme ""
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --write - --check {
            if {$mode ne "" || $i + 1 >= $argc} { ::wsd::doc::usage "one of --write or --check, with the README" }
            set mode [string range $a 2 end]
            set readme [lindex $argv [incr i]]
        }
        --root {
            if {$i + 1 >= $argc} { ::wsd::doc::usage "--root needs a folder" }
            set ::wsd::doc::table_root [file normalize [lindex $argv [incr i]]]
        }
        default { ::wsd::doc::usage "unknown argument \"$a\"" }
    }
}
if {$mode eq ""} { ::wsd::doc::usage "--write or --check is needed" }

set rc [catch {
    if {![file isfile $readme] || [catch {open $readme r} fh]} { ::wsd::doc::fail "$readme: missing or unreadable" }
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    set found [::wsd::doc::find_blocks $readme $lines]
    set report {}
    # Blocks from the end, so a rewritten block leaves the indices of the
    # ones above it valid.
    set order [lsort -integer -decreasing -index 1 [lmap {name span} $found { list $name {*}$span }]]
    foreach block $order {
        lassign $block name first last
        set pieces [::wsd::doc::pieces_of $name]
        if {$mode eq "write"} {
            set lines [lreplace $lines $first+1 $last-1 {*}[split [::wsd::doc::wrap $pieces] \n]]
        } else {
            set body [join [lrange $lines $first+1 $last-1] \n]
            set report [concat [::wsd::doc::differences $readme $name $body $pieces] $report]
        }
    }
    if {$mode eq "write"} {
        set fh [open $readme w]
        puts -nonewline $fh [join $lines \n]
        close $fh
        puts "readme_figures: wrote the blocks [join [lsort [dict keys $found]] {, }] of $readme"
    } elseif {[llength $report]} {
        foreach line $report { puts "readme_figures: FAIL: $line" }
        exit 1
    } else {
        puts "readme_figures: $readme: every figure block equals the tables"
    }
} msg]
if {$rc} {
    puts "readme_figures: FAIL: $msg"
    exit 1
}
