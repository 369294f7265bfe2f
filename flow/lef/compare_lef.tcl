# LEF view gate, whetstone-div specification, §8.5: the committed LEF must
# equal the one regenerated from the layout.
#
# Usage: tclsh flow/lef/compare_lef.tcl COMMITTED.lef REGENERATED.lef
# Lines whose first non-blank character is '#' (comments) are ignored; every
# other line must be identical, in the same order. Exit 0 when equal; 1 when
# they differ, a file is missing or unreadable, or a file holds no MACRO;
# 2 on a usage error.

proc fail {msg} {
    puts stderr "LEF compare FAIL: $msg"
    exit 1
}

# Non-comment lines as {line_number text} pairs.
proc content_lines {path} {
    if {![file isfile $path]} { fail "file not found: $path" }
    if {[catch {open $path r} fh]} { fail "cannot read $path: $fh" }
    set text [read $fh]
    close $fh
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend lines [list $n $line]
    }
    # A final newline leaves one empty element: not a line of its own.
    if {[llength $lines] && [lindex $lines end 1] eq "" && [string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    }
    if {![regexp -line {^\s*MACRO\s+\S+} $text]} { fail "no MACRO in $path (not a cell LEF)" }
    return $lines
}

if {$argc != 2} {
    puts stderr "usage: tclsh compare_lef.tcl COMMITTED.lef REGENERATED.lef"
    exit 2
}
lassign $argv committed regenerated
set a [content_lines $committed]
set b [content_lines $regenerated]

set n [expr {min([llength $a], [llength $b])}]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $a $i] la ta
    lassign [lindex $b $i] lb tb
    if {$ta ne $tb} {
        fail "differ at $committed:$la / $regenerated:$lb:\n  committed:   $ta\n  regenerated: $tb"
    }
}
if {[llength $a] != [llength $b]} {
    if {[llength $a] > $n} {
        fail "$committed has [expr {[llength $a] - $n}] more non-comment line(s), first at line [lindex $a $n 0]: [lindex $a $n 1]"
    }
    fail "$regenerated has [expr {[llength $b] - $n}] more non-comment line(s), first at line [lindex $b $n 0]: [lindex $b $n 1]"
}
puts "LEF compare PASS: $committed equals $regenerated ([llength $a] non-comment lines)"
exit 0
