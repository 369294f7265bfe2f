# Tests of the layout picture, flow/klayout/layout_png.py: a PNG of the asked
# width, of the frame's aspect ratio and not one flat colour is written for a
# flat and a hierarchical cell; a missing or garbled GDS, a wrong top cell, a
# blank picture, an unset PDK_ROOT or one without the kit fail with the
# script's FAIL message and leave no PNG. Input: a renamed copy of the kit's sg13g2_inv_1 (no
# Magic), in build/png/tests. Takes a few seconds.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}

namespace eval ::wsd::png {
    if {![info exists ::env(PYTHON_EXE)]} { error "png.test: PYTHON_EXE is not set" }
    if {![info exists ::env(PDK_ROOT)]} { error "png.test: PDK_ROOT is not set" }
    variable py     $::env(PYTHON_EXE)
    variable script [file join $::wsd::root flow klayout layout_png.py]
    variable work   [file join $::wsd::root build png tests]
    variable inputs [dict create]
    # Same as the script's frame: cell box plus 5 % of its longer side around.
    variable margin 0.05
    file delete -force $work
    file mkdir $work
}

# Run a command; returns {rc output}. A child that exited non-zero gives its
# code; anything else (program not found, killed) gives 99, never 0. Tcl's
# own "child process exited abnormally" line is cut so the output is the
# child's alone.
proc ::wsd::png::run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc} {
        set code [lindex $::errorCode 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}

# A fresh folder under build/png/tests for one test.
proc ::wsd::png::dir {name} {
    variable work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run klayout Python CODE with ARGS; returns its output, errors on failure.
proc ::wsd::png::python {code args} {
    variable py
    lassign [run $py - {*}$args << $code] rc out
    if {$rc != 0} { error "python helper failed (rc $rc): $out" }
    return $out
}

# The test inputs, made once: flat.gds holds wsd_copy (the kit's sg13g2_inv_1
# flattened, renamed); hier.gds adds wsd_wrap, one instance of it and no
# shapes of its own (drawn right only with all hierarchy levels expanded);
# hidden.gds holds wsd_hidden, one box on NoRCX.m2m3 (148/41), a layer the
# kit's .lyp hides: its picture is blank.
proc ::wsd::png::input {which} {
    variable inputs
    variable py
    if {![dict exists $inputs $which]} {
        set d [dir inputs]
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
        set flat [file join $d flat.gds]
        set r [run $py [file join $::wsd::root tests cases gates make_kit_copy.py] $kit sg13g2_inv_1 wsd_copy 0 0 $flat]
        if {[lindex $r 0] != 0 || ![file exists $flat]} { error "cannot make the kit copy: $r" }
        set hier [file join $d hier.gds]
        python {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
child = ly.cell("wsd_copy")
ly.create_cell("wsd_wrap").insert(db.CellInstArray(child.cell_index(), db.Trans()))
ly.write(sys.argv[2])
} $flat $hier
        set hidden [file join $d hidden.gds]
        python {
import sys, klayout.db as db
ly = db.Layout()
ly.create_cell("wsd_hidden").shapes(ly.layer(148, 41)).insert(db.DBox(0, 0, 2, 4))
ly.write(sys.argv[1])
} $hidden
        dict set inputs flat $flat
        dict set inputs hier $hier
        dict set inputs hidden $hidden
    }
    return [dict get $inputs $which]
}

# Width and height of the PNG FILE from its signature and IHDR chunk; errors
# when it is no PNG.
proc ::wsd::png::header_size {file} {
    set fh [open $file rb]; set head [read $fh 24]; close $fh
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$file does not start with the PNG signature and IHDR"
    }
    binary scan [string range $head 16 23] II w h
    return [list $w $h]
}

# Number of distinct pixel colours of the PNG FILE, read back by klayout.lay.
proc ::wsd::png::colours {file} {
    python {
import sys, klayout.lay as lay
data = lay.PixelBuffer.read_png(sys.argv[1]).to_bytes()[8:]  # after width, height
print(len({data[i:i + 4] for i in range(0, len(data), 4)}))
} $file
}

# The height the picture of CELL in GDS should have at WIDTH pixels.
proc ::wsd::png::expected_height {gds cell width} {
    variable margin
    lassign [python {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
b = ly.cell(sys.argv[2]).dbbox()
print(b.width(), b.height())
} $gds $cell] w h
    set m [expr {$margin * max($w, $h)}]
    return [expr {round($width * ($h + 2 * $m) / ($w + 2 * $m))}]
}

# "ok" when the run passed and OUT is a PNG of WIDTH x the expected height
# with more than one colour; else what is wrong.
proc ::wsd::png::good_picture {result out gds cell width} {
    lassign $result rc text
    if {$rc != 0} { return "rc $rc: $text" }
    if {![file exists $out]} { return "no $out written: $text" }
    lassign [header_size $out] w h
    set eh [expected_height $gds $cell $width]
    if {$w != $width || abs($h - $eh) > 1} { return "size ${w}x$h, expected ${width}x$eh" }
    if {![string match "layout_png: wrote $out (${w}x$h px)" $text]} { return "success line: $text" }
    set n [colours $out]
    if {$n < 2} { return "one flat colour" }
    return ok
}

# "fail" when rc is 1, the output is the script's FAIL line matching PATTERN
# and no OUT was left; else what is wrong.
proc ::wsd::png::failed {result out pattern} {
    lassign $result rc text
    if {$rc != 1} { return "rc $rc (not 1): $text" }
    if {![string match "layout_png: FAIL: $pattern" $text]} { return "output not matching {$pattern}: $text" }
    if {[file exists $out]} { return "a PNG was left: $out" }
    return fail
}

namespace eval ::wsd::png {

test png-flat-written {a flat cell at --width 600: a PNG of that width, the frame's height, many colours} -body {
    set d [dir flat]
    set out [file join $d wsd_copy.png]
    good_picture [run $py $script [input flat] wsd_copy $out --width 600] $out [input flat] wsd_copy 600
} -result ok

test png-default-width {without --width the picture is 1200 px wide} -body {
    set d [dir default]
    set out [file join $d wsd_copy.png]
    good_picture [run $py $script [input flat] wsd_copy $out] $out [input flat] wsd_copy 1200
} -result ok

test png-hierarchy-expanded {a cell holding only an instance is drawn like the flat cell (all levels shown)} -body {
    set d [dir hier]
    set flat [file join $d flat.png]
    set hier [file join $d hier.png]
    set r1 [good_picture [run $py $script [input hier] wsd_copy $flat --width 400] $flat [input hier] wsd_copy 400]
    set r2 [good_picture [run $py $script [input hier] wsd_wrap $hier --width 400] $hier [input hier] wsd_wrap 400]
    set same [python {
import sys, klayout.lay as lay
a, b = (lay.PixelBuffer.read_png(f).to_bytes() for f in sys.argv[1:3])
print("same" if a == b else "differ")
} $flat $hier]
    list $r1 $r2 $same
} -result {ok ok same}

test png-no-gds-fails {a missing GDS fails} -body {
    set d [dir no_gds]
    set out [file join $d x.png]
    failed [run $py $script [file join $d none.gds] wsd_copy $out] $out "no GDS file *none.gds"
} -result fail

test png-garbled-gds-fails {a GDS that is no stream format fails} -body {
    set d [dir garbled]
    set g [file join $d garbled.gds]
    set fh [open $g w]; puts $fh "this is not a GDS file"; close $fh
    set out [file join $d x.png]
    failed [run $py $script $g wsd_copy $out] $out "cannot read GDS *garbled.gds*"
} -result fail

test png-truncated-gds-fails {a GDS cut in half fails} -body {
    set d [dir truncated]
    set fh [open [input flat] rb]; set data [read $fh]; close $fh
    set g [file join $d half.gds]
    set fh [open $g wb]; puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    set out [file join $d x.png]
    failed [run $py $script $g wsd_copy $out] $out "cannot read GDS *half.gds*"
} -result fail

test png-wrong-cell-fails {a top cell the GDS does not hold fails} -body {
    set d [dir wrong_cell]
    set out [file join $d x.png]
    failed [run $py $script [input flat] wsd_nope $out] $out "no cell wsd_nope in *flat.gds (top cells: wsd_copy)"
} -result fail

test png-nokit-fails {PDK_ROOT on a folder without the kit fails naming the .lyp} -body {
    set d [dir nokit_run]
    set nokit [file join $d nokit]
    file mkdir $nokit
    set out [file join $d x.png]
    failed [run env PDK_ROOT=$nokit $py $script [input flat] wsd_copy $out] $out \
        "no layer properties file $nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp *"
} -result fail

test png-blank-fails {a cell with shapes only on a layer the .lyp hides gives a blank picture: fails} -body {
    set d [dir blank]
    set out [file join $d x.png]
    failed [run $py $script [input hidden] wsd_hidden $out] $out "image *x.png is one flat colour*"
} -result fail

test png-no-pdk-root-fails {PDK_ROOT unset fails} -body {
    set d [dir no_pdk_root]
    set out [file join $d x.png]
    failed [run env -u PDK_ROOT $py $script [input flat] wsd_copy $out] $out "PDK_ROOT is not set*"
} -result fail

test png-stale-picture-removed {a failing run removes an older picture at OUT} -body {
    set d [dir stale]
    set out [file join $d x.png]
    set fh [open $out w]; puts $fh old; close $fh
    failed [run $py $script [input flat] wsd_nope $out] $out "no cell wsd_nope *"
} -result fail

test png-usage {a missing argument or a bad --width is a usage error (exit 2)} -body {
    set d [dir usage]
    set out [file join $d x.png]
    list [lindex [run $py $script [input flat] wsd_copy] 0] \
         [lindex [run $py $script [input flat] wsd_copy $out --width wide] 0] \
         [lindex [run $py $script [input flat] wsd_copy $out --width 0] 0] \
         [file exists $out]
} -result {2 2 2 0}

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
