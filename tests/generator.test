# The wsd_scl_latch generator is parameterised (tail size, load, pair and
# clock widths): a non-default sizing draws clean in the kit's DRC and
# matches, in both LVS decks, a schematic with the same sizes.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::gen {
    variable params {pair_w 6.0 latch_w 3.0 clk_w 8.0 tail_w 20.0 tail_l 0.6 rl_w 0.7 rl_l 3.0}
    # The hand schematic with the devices resized to PARAMS (W per device,
    # summed over fingers), written into the copy DIR.
    proc resize_schematic {dir} {
        variable params
        set cdl [file join $dir cells wsd_scl_latch wsd_scl_latch.cdl]
        set text [exec cat $cdl]
        set new {}
        foreach line [split $text \n] {
            switch -regexp -- $line {
                {^MMD[12] } { regsub {W=[0-9.]+u} $line "W=[dict get $params pair_w]u" line }
                {^MML[12] } { regsub {W=[0-9.]+u} $line "W=[dict get $params latch_w]u" line }
                {^MMC[12] } { regsub {W=[0-9.]+u} $line "W=[dict get $params clk_w]u" line }
                {^MMT }     { regsub {W=[0-9.]+u L=[0-9.]+u} $line "W=[dict get $params tail_w]u L=[dict get $params tail_l]u" line }
                {^RRL[12] } { regsub {w=[0-9.]+u l=[0-9.]+u} $line "w=[dict get $params rl_w]u l=[dict get $params rl_l]u" line }
            }
            lappend new $line
        }
        set new [join $new \n]
        set fh [open $cdl w]; puts -nonewline $fh $new; close $fh
        # every device line must have changed: 2 R and 7 M lines
        set changed 0
        foreach a [split $text \n] b [split $new \n] { if {$a ne $b} { incr changed } }
        return $changed
    }
    variable dir [::wsd::sandbox::copy generator]
    variable changed [resize_schematic $dir]
}

test generator-schematic-resized {the test's schematic has all 9 devices resized} -body {
    set ::wsd::gen::changed
} -result 9

foreach target {drc lvs-klayout lvs-netgen} {
    test generator-nondefault-$target "a non-default sizing passes $target" -body {
        lassign [::wsd::sandbox::make $::wsd::gen::dir $target CELL_PARAMS=$::wsd::gen::params] rc out
        if {$rc != 0} { puts [join [lrange [split $out \n] end-8 end] \n] }
        set rc
    } -result 0
}

test generator-nondefault-is-not-default {the default schematic does not match the non-default layout} -body {
    set dir $::wsd::gen::dir
    file copy -force [file join $::wsd::root cells wsd_scl_latch wsd_scl_latch.cdl] [file join $dir cells wsd_scl_latch wsd_scl_latch.cdl]
    lassign [::wsd::sandbox::make $dir lvs-netgen CELL_PARAMS=$::wsd::gen::params] rc out
    expr {$rc != 0}
} -result 1

test generator-unknown-parameter {an unknown parameter stops the layout step} -body {
    set dir [::wsd::sandbox::copy generator_bad]
    lassign [::wsd::sandbox::make $dir layout {CELL_PARAMS=pair_width 6.0}] rc out
    list [expr {$rc != 0}] [string match "*unknown parameter pair_width*" $out]
} -result {1 1}

if {![info exists ::wsd::in_runner]} {cleanupTests}
