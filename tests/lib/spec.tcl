# The project's copy of the whetstone-div specification, for tests that
# compare the project's values with its text: the version is
# config/limits.tcl's spec_version, the copy
# tests/fixtures/whetstone-div-specification-v<version>.md.
namespace eval ::wsd::spec {
    variable limits_ns [namespace current]::lim
    namespace eval lim [list source [file join $::wsd::root config limits.tcl]]
    variable version [dict get $::wsd::limits spec_version]
    variable path [file join $::wsd::root tests fixtures whetstone-div-specification-v$version.md]
    variable text [exec cat $path]
}

# Body of section N (from "## §N " to the next "## ").
proc ::wsd::spec::section {n} {
    variable text
    set start [string first "\n## §$n " $text]
    if {$start < 0} { error "specification has no §$n" }
    set end [string first "\n## " $text [expr {$start + 1}]]
    if {$end < 0} { set end end }
    return [string range $text $start $end]
}
# Section N with its white space folded to single spaces.
proc ::wsd::spec::prose {n} { regsub -all {\s+} [section $n] " " }
# Rows of the first markdown table of section N, as lists of cells.
proc ::wsd::spec::table {n} {
    set rows {}
    foreach line [split [section $n] \n] {
        if {![string match "|*|" [string trim $line]]} continue
        if {[regexp {^\|[-| ]+\|$} [string trim $line]]} continue
        set cells {}
        foreach c [lrange [split [string trim $line] |] 1 end-1] { lappend cells [string trim $c] }
        lappend rows $cells
    }
    return [lrange $rows 1 end]
}
