# Tests of the stated physical check of row cells without a device
# (flow/row/check_physical.py; whetstone-div specification, §3, §9). Each
# item of the check: a clean input passes, a fault one grid step past its
# limit fails while the other items pass, and a case just inside the limit
# passes; removed, truncated or garbled input fails; a missing tclsh fails.
# The inputs are drawn into GDS by tests/cases/physical/make_case.py (well
# under a second each); the "real" cases run `make physical` on the tap and
# the fill cells.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}

namespace eval ::wsd::physical {
    variable check [file join $::wsd::root flow row check_physical.py]
    variable maker [file join $::wsd::root tests cases physical make_case.py]
    variable work  [file join $::wsd::root build physical tests]
    variable py    $::env(PYTHON_EXE)
    file delete -force $work
    file mkdir $work
}

# Run a command; returns {rc output}. A child that exited non-zero gives its
# code; anything else (program not found, killed) gives 99, never 0.
proc ::wsd::physical::run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc} {
        set code [lindex $::errorCode 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
    }
    return [list $rc $out]
}

# The GDS of test case CASE for CELL, SITES wide (made once).
proc ::wsd::physical::gds {case {cell ""} {sites 2}} {
    variable work
    variable fill
    if {$cell eq ""} { set cell $fill }
    variable py
    variable maker
    set out [file join $work ${cell}_${sites}_$case.gds]
    if {![file exists $out]} {
        lassign [run $py $maker $out $cell $sites $case] rc msg
        if {$rc} { error "make_case $case failed: $msg" }
    }
    return $out
}

# The check on GDS as CELL: "pass" on exit 0 with the PASS verdict line,
# else the rc and output.
proc ::wsd::physical::passes {gds cell} {
    variable py
    variable check
    lassign [run $py $check $gds $cell] rc out
    if {$rc == 0 && [regexp -line "^physical: $cell: PASS: all " $out]} { return pass }
    return "rc $rc: $out"
}

# "fail" when the check exits non-zero with the FAIL verdict line, a FAIL
# line of ITEM matching PATTERN, and (with OTHERS) every other item of
# OTHERS passing; else what it printed.
proc ::wsd::physical::fails {gds cell item pattern {others {}}} {
    variable py
    variable check
    lassign [run $py $check $gds $cell] rc out
    if {$rc == 0 || ![regexp -line "^physical: $cell: FAIL: " $out]} { return "rc $rc: $out" }
    set hit 0
    foreach line [split $out \n] {
        if {[string match "physical: $cell: $item: FAIL: $pattern" $line]} { set hit 1 }
    }
    if {!$hit} { return "no FAIL line of $item matching {$pattern}: $out" }
    foreach o $others {
        if {![regexp -line "^physical: $cell: $o: PASS: " $out]} { return "item $o did not pass: $out" }
    }
    return fail
}

# Whether ITEM of the check on GDS printed a FAIL line.
proc ::wsd::physical::item_failed {gds cell item} {
    variable py
    variable check
    lassign [run $py $check $gds $cell] rc out
    return [regexp -line "^physical: $cell: $item: FAIL: " $out]
}

# The cells the cases are drawn as, read from the descriptions (the check
# reads a cell's ports and kind from its description): the row's tap, a
# fill (another row cell without a device), a logic cell; power and ground
# port names.
namespace eval ::wsd::physical {
    variable info [file join $::wsd::root flow cell cell_info.tcl]
    variable tap [exec tclsh << "source [file join $::wsd::root config row_template.tcl]; puts \$::wsd::row::tap_cell"]
    variable bare {}
    foreach c [exec tclsh $info known row_physical] {
        if {[exec tclsh $info devices $c] == 0} { lappend bare $c }
    }
    variable fill [lindex [lsearch -all -inline -not -exact $bare $tap] 0]
    variable logic [lindex [exec tclsh $info known row_logic] 0]
    source [file join $::wsd::root flow cell describe.tcl]
    variable P [lindex [::wsd::cell::ports_of_use $fill power] 0]
    variable G [lindex [::wsd::cell::ports_of_use $fill ground] 0]
}

namespace eval ::wsd::physical {
    # Items that stay clean under a fault of another item.
    variable all {description frame layers ties rails wells pins}
    proc but {args} { variable all; lmap i $all { if {$i in $args} continue; set i } }
}

namespace eval ::wsd::physical {

test physical-clean-fill-passes {a fill drawn from the template passes every item} -body {
    passes [gds clean] $fill
} -result pass

test physical-clean-one-site-passes {a one-site fill passes} -body {
    passes [gds clean $fill 1] $fill
} -result pass

test physical-clean-tap-passes {a tap: substrate and NWell ties strapped to their rails, pSD stubs: passes} -body {
    passes [gds ties $tap 2] $tap
} -result pass

# ---- layers: nothing on a device layer but ties
test physical-layers-gatpoly-fails {a GatPoly box fails layers, the rest pass} -body {
    fails [gds gatpoly] $fill layers "*5/0 (GatPoly)*" [but layers]
} -result fail

test physical-layers-metal2-fails {a Metal2 box fails layers, the rest pass} -body {
    fails [gds metal2] $fill layers "*10/0 (Metal2)*" [but layers]
} -result fail

# ---- ties
test physical-ties-diode-fails {an N+ Activ off the NWell and off pSD (a diode) is not a tie} -body {
    fails [gds diode] $fill ties "*is not a tie*" [but ties]
} -result fail

test physical-ties-no-cont-fails {the substrate tie without its Cont fails} -body {
    fails [gds tie_no_cont $tap] $tap ties "substrate tie * has no Cont" [but ties]
} -result fail

test physical-ties-unstrapped-fails {the substrate tie's Metal1 short of the ground rail fails} -body {
    fails [gds tie_unstrapped $tap] $tap ties "substrate tie * does not reach the $G rail*" [but ties]
} -result fail

test physical-ties-wrong-rail-fails {the substrate tie strapped to the power rail fails} -body {
    fails [gds tie_wrong_rail $tap] $tap ties "substrate tie * does not reach the $G rail*$P*" [but ties]
} -result fail

test physical-ties-cont-off-tie-fails {a Cont with no Activ under it fails} -body {
    fails [gds cont_off_tie] $fill ties "Cont off a tie*" [but ties]
} -result fail

test physical-ties-at-edge-activ-passes {an NWell tie exactly edge_activ off the edge: no ties failure} -body {
    item_failed [gds ntie_at_edge_activ] $fill ties
} -result 0

test physical-ties-past-edge-activ-fails {that tie one grid step nearer the edge fails ties} -body {
    fails [gds ntie_past_edge_activ] $fill ties "*within edge_activ*"
} -result fail

# ---- rails
test physical-rails-ground-gap-fails {a one-step gap in the ground rail fails, the power rail passes} -body {
    set r [fails [gds rail_gap_ground] $fill rails "$G rail * lacks Metal1*" {description frame layers ties wells}]
    list $r [string match "*$P rail*lacks*" [lindex [run $py $check [gds rail_gap_ground] $fill] 1]]
} -result {fail 0}

test physical-rails-power-gap-fails {a one-step gap in the power rail fails, the ground rail passes} -body {
    set r [fails [gds rail_gap_power] $fill rails "$P rail * lacks Metal1*" {description frame layers ties wells}]
    list $r [string match "*$G rail*lacks*" [lindex [run $py $check [gds rail_gap_power] $fill] 1]]
} -result {fail 0}

test physical-rails-short-of-edge-fails {the ground rail one step short of the right edge fails} -body {
    fails [gds rail_short_right] $fill rails "$G rail * lacks Metal1 at (0.955,*" [but rails]
} -result fail

test physical-rails-narrow-fails {the power rail one step narrower fails} -body {
    fails [gds rail_narrow] $fill rails "$P rail * lacks Metal1*"
} -result fail

test physical-rails-wide-fails {the ground rail one step wider fails at the edges} -body {
    fails [gds rail_wide] $fill rails "within edge_m1 * of the left edge Metal1 is not exactly the rails*"
} -result fail

test physical-rails-joined-fails {Metal1 joining the rails fails} -body {
    fails [gds rails_joined] $fill rails "Metal1 joins the $G and $P rails*" [but rails]
} -result fail

test physical-rails-m1-at-edge-m1-passes {Metal1 exactly edge_m1 off the edge passes} -body {
    passes [gds m1_at_edge_m1] $fill
} -result pass

test physical-rails-m1-past-edge-m1-fails {that Metal1 one step nearer the edge fails} -body {
    fails [gds m1_past_edge_m1] $fill rails "within edge_m1 * of the left edge*(0.085, 1.100)*" [but rails]
} -result fail

# ---- wells
test physical-wells-nwell-short-fails {the NWell one step short of the right edge fails} -body {
    fails [gds nwell_short] $fill wells "NWell differs from the band*" [but wells]
} -result fail

test physical-wells-nwell-low-fails {the NWell's bottom one step low fails} -body {
    fails [gds nwell_low] $fill wells "NWell differs from the band*(0.000, 1.345)*" [but wells]
} -result fail

test physical-wells-psd-notch-fails {the pSD band one step off the left edge fails} -body {
    fails [gds psd_notch] $fill wells "*of the left edge pSD is not exactly the band*" [but wells]
} -result fail

# ---- pins
test physical-pins-on-rail-edge-passes {the power text on its rail's inner edge passes} -body {
    passes [gds pin_on_rail_edge] $fill
} -result pass

test physical-pins-off-rail-fails {the power text one step below its rail fails} -body {
    fails [gds pin_off_rail] $fill pins "text $P at * is not on the $P rail*" [but pins]
} -result fail

test physical-pins-swapped-fails {power and ground texts on each other's rails fail} -body {
    fails [gds pins_swapped] $fill pins "text $G at * is not on the $G rail*" [but pins]
} -result fail

test physical-pins-missing-fails {the ground text removed fails} -body {
    fails [gds pin_missing] $fill pins "0 texts $G*" [but pins]
} -result fail

test physical-pins-extra-fails {a text that is no port fails} -body {
    fails [gds pin_extra] $fill pins "texts A are no port of $fill" [but pins]
} -result fail

test physical-pins-shape-missing-fails {a text without its pin shape fails} -body {
    fails [gds pin_shape_missing] $fill pins "text $P * has no Metal1 pin shape*" [but pins]
} -result fail

# ---- frame
test physical-frame-no-digibnd-fails {no DigiBnd fails} -body {
    fails [gds digibnd_missing] $fill frame "DigiBnd is 0 shapes*"
} -result fail

test physical-frame-off-sites-fails {a width one step past whole sites fails} -body {
    fails [gds width_off_sites] $fill frame "width 0.965 um is not a whole number*"
} -result fail

test physical-frame-outside-fails {a shape one step left of the frame fails} -body {
    fails [gds outside_frame] $fill frame "shapes reach (-0.005,*"
} -result fail

# ---- description
test physical-description-logic-cell-fails {a logic cell (with devices) is refused} -body {
    fails [gds clean $logic 3] $logic description "*devices in the description*"
} -result fail

test physical-description-unknown-cell-fails {a cell without a description fails} -body {
    lassign [run $py $check [gds clean] wsd_no_such_cell] rc out
    list $rc [string match "*FAIL: reading the row template and the description*unknown cell*" $out]
} -result {1 1}

# ---- input removed, truncated or garbled; tool missing
test physical-input-missing-fails {a missing GDS fails} -body {
    lassign [run $py $check [file join $work no.gds] $fill] rc out
    list $rc [string match "*FAIL: cannot read*" $out]
} -result {1 1}

test physical-input-truncated-fails {the clean GDS cut in half fails} -body {
    set src [gds clean]
    set out [file join $work truncated.gds]
    set fh [open $src rb]; set data [read $fh]; close $fh
    set fh [open $out wb]; puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    lassign [run $py $check $out $fill] rc msg
    list $rc [string match "*FAIL: cannot read*" $msg]
} -result {1 1}

test physical-input-garbled-fails {a text file given as GDS fails} -body {
    set out [file join $work garbled.gds]
    set fh [open $out w]; puts $fh "not a layout"; close $fh
    lassign [run $py $check $out $fill] rc msg
    list $rc [string match "*FAIL: cannot read*" $msg]
} -result {1 1}

test physical-input-other-cell-fails {a GDS without the named cell fails} -body {
    lassign [run $py $check [gds clean $tap 1] $fill] rc out
    list $rc [string match "*FAIL: no cell $fill in*" $out]
} -result {1 1}

test physical-no-tclsh-fails {no tclsh to read the template and the description: fails} -body {
    lassign [run env TCLSH=[file join $work no tclsh] $py $check [gds clean] $fill] rc out
    list $rc [string match "*FAIL: cannot run*" $out]
} -result {1 1}

test physical-usage-fails {a missing argument fails} -body {
    lassign [run $py $check [gds clean]] rc out
    list $rc [string match "*FAIL: usage*" $out]
} -result {1 1}

# ---- the real cells through make
foreach cell $bare {
    test physical-real-$cell-passes "make physical CELL=$cell passes (its verdict removed first, so the check runs even where an earlier make left it up to date)" -body {
        file delete -force [file join $::wsd::root build $cell default physical verdict]
        lassign [run make -C $::wsd::root --no-print-directory physical CELL=$cell] rc out
        expr {$rc == 0 && [regexp -line "^physical: $cell: PASS: all " $out] ? "pass" : "rc $rc: $out"}
    } -result pass
}

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
