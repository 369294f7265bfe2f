# Every SCL cell's generator is parameterised by its description: a
# non-default sizing rebuilds in its own run folder, writes its schematic
# from the description's device list (never from the layout), draws clean
# in the kit's DRC and matches that schematic in both LVS decks; the
# default schematic does not match the resized layout.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root flow cell describe.tcl]

namespace eval ::wsd::gen {
    # A sizing that changes every parameter the layout reads.
    variable params {pair_w 6.0 latch_w 3.0 clk_w 8.0 tail_w 20.0 tail_l 0.6 rl_w 0.7 rl_l 3.0}
    variable dir [::wsd::sandbox::copy generator]
    variable sizing [::wsd::cell::sizing_id wsd_scl_latch [::wsd::cell::params wsd_scl_latch $params]]
    variable runs {}
    foreach cell [::wsd::cell::known scl] {
        dict set runs $cell [::wsd::sandbox::make $dir drc lvs CELL=$cell CELL_PARAMS=$params]
    }
}

foreach cell [::wsd::cell::known scl] {
    test generator-nondefault-$cell "a non-default sizing of $cell passes DRC and both LVS against the schematic written for it" -body {
        lassign [dict get $::wsd::gen::runs $cell] rc out
        if {$rc != 0} { puts [join [lrange [split $out \n] end-12 end] \n] }
        list $rc [string match "*DRC gate PASS: $cell,*" $out] [string match "*KLayout LVS gate PASS: $cell*" $out] \
            [string match "*netgen LVS gate PASS: $cell*" $out]
    } -result {0 1 1 1}

    test generator-nondefault-schematic-$cell "$cell's schematic at that sizing is written from the description, in the sizing's run folder" -body {
        set b [file join $::wsd::gen::dir build $cell $::wsd::gen::sizing]
        set cdl [exec cat [file join $b schematic $cell.cdl]]
        list [file exists [file join $b layout $cell.gds]] [file exists [file join $::wsd::gen::dir build $cell default]] \
            [string match "*written by flow/cell/write_cdl.tcl*" $cdl] \
            [regexp -line {^MMD1 .* W=6u L=0.13u ng=2$} $cdl] [regexp -line {^MMT .* W=20u L=0.6u ng=4$} $cdl] \
            [regexp -line {^RRL1 .* w=0.7u l=3u b=0$} $cdl]
    } -result {1 0 1 1 1 1}

    test generator-default-schematic-fails-$cell "the default schematic does not match $cell's resized layout (netgen)" -body {
        set b [file join $::wsd::gen::dir build $cell $::wsd::gen::sizing]
        set out [file join $::wsd::gen::dir build tests_default_vs_resized $cell]
        file mkdir $out
        set cdl [file join $out default.cdl]
        exec tclsh [file join $::wsd::root flow cell write_cdl.tcl] $cell > $cdl
        set rc [catch {exec bash [file join $::wsd::root flow lvs netgen_lvs.sh] [file join $b extract ${cell}_lvs.spice] \
            $cdl $cell [file join $out run] 2>@1} msg]
        list $rc [string match "*netgen LVS gate FAIL*" $msg]
    } -result {1 1}
}

if {![info exists ::wsd::in_runner]} {cleanupTests}
