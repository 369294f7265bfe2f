# The unmet list (UNMET.md) names every cell and block of the whetstone-div
# specification (§3, §4, §7) that has no folder under cells/ yet, and names
# no cell as unbuilt that is built.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}

source [file join $::wsd::root tests lib spec.tcl]

namespace eval ::wsd::unmet {
    variable spec $::wsd::spec::text
    variable list [exec cat [file join $::wsd::root UNMET.md]]
    # Cell names of the specification's text: "wsd_fill_1, _2, _4" expands
    # the short forms on the last full name's stem.
    proc spec_cells {text} {
        set cells {}
        set stem ""
        foreach tok [regexp -all -inline {\mwsd_[a-z0-9_]+|(?:^|\s)_[0-9]+\M} $text] {
            set tok [string trim $tok]
            if {[string match wsd_* $tok]} {
                lappend cells $tok
                regsub {_[0-9]+$} $tok {} stem
            } elseif {$stem ne ""} {
                lappend cells $stem$tok
            }
        }
        set cells [lsort -unique [lsearch -all -inline -not -regexp $cells {^wsd_(site|)$}]]
        # A family's stem ("built from wsd_inv") where its members are named.
        lmap c $cells { if {[llength [lsearch -all -glob $cells ${c}_*]]} continue; set c }
    }
    proc listed {cell} {
        variable list
        expr {[string first "\[cell $cell\]" $list] >= 0 || [string first "\[block $cell\]" $list] >= 0}
    }
    proc built {cell} { file isdirectory [file join $::wsd::root cells $cell] }
}

test unmet-spec-cells-parsed {the specification names the 22 cells of §3 and §4 and the block wsd_backend of §7} -body {
    set c [::wsd::unmet::spec_cells $::wsd::unmet::spec]
    list [llength $c] [expr {"wsd_backend" in $c}] [expr {"wsd_inv" in $c}]
} -result {23 1 0}

test unmet-every-unbuilt-cell-listed {each specification cell is built or on the unmet list} -body {
    set missing {}
    foreach c [::wsd::unmet::spec_cells $::wsd::unmet::spec] {
        if {![::wsd::unmet::built $c] && ![::wsd::unmet::listed $c]} { lappend missing $c }
    }
    set missing
} -result {}

test unmet-no-built-cell-listed {no built cell stands on the unmet list as a cell not built} -body {
    set wrong {}
    foreach c [::wsd::unmet::spec_cells $::wsd::unmet::spec] {
        if {[::wsd::unmet::built $c] && [::wsd::unmet::listed $c]} { lappend wrong $c }
    }
    set wrong
} -result {}

# The row dropped is the first cell of the specification not built yet
# (fixed rule; wsd_backend once every cell is built).
namespace eval ::wsd::unmet {
    variable dropped wsd_backend
    foreach c [spec_cells $spec] {
        if {![built $c]} { set dropped $c; break }
    }
}
test unmet-check-catches-a-dropped-row "a list without the $::wsd::unmet::dropped row fails the check" -body {
    set saved $::wsd::unmet::list
    set c $::wsd::unmet::dropped
    regsub "\n- \\\[(cell|block) $c\\\]\[^\n\]*" $saved {} ::wsd::unmet::list
    set r [list [::wsd::unmet::listed $c] [expr {[::wsd::unmet::built $c] || [::wsd::unmet::listed $c]}]]
    set ::wsd::unmet::list $saved
    set r
} -result {0 0}

if {![info exists ::wsd::in_runner]} {cleanupTests}
