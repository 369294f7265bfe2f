# Tests of the sign-off gates: DRC (whetstone-div specification, §8.1), LVS
# with the kit's KLayout deck and with netgen (§8.2), LEF views (§8.5) and
# originality (§8.6), with the §9 faults that fall to them. Each gate: a clean
# input passes; inputs just past the limit, removed, truncated or garbled
# fail; a missing tool fails. Fixture-based cases run in well under a second;
# the "real" cases run the kit decks, Magic and netgen on the small test cell
# tests/cases/gates/gt_nmos_draw.tcl (about a minute in all).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::gates {
    variable cases [file join $::wsd::root tests cases gates]
    variable flow  [file join $::wsd::root flow]
    variable work  [file join $::wsd::root build gates tests]
    variable cells [dict create]
    file delete -force $work
    file mkdir $work
}

# Run a command; returns {rc output}. A child that exited non-zero gives its
# code; anything else (program not found, killed) gives 99, never 0.
proc ::wsd::gates::run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc} {
        set code [lindex $::errorCode 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
    }
    return [list $rc $out]
}

# "pass" when rc is 0, else the rc and output (shown by a failing test).
proc ::wsd::gates::passed {result} {
    lassign $result rc out
    if {$rc == 0} { return pass }
    return "rc $rc: $out"
}

# "fail" when rc is non-zero and the output matches PATTERN (the reason).
proc ::wsd::gates::failed {result pattern} {
    lassign $result rc out
    if {$rc != 0 && [string match $pattern $out]} { return fail }
    return "rc $rc, output not matching {$pattern}: $out"
}

proc ::wsd::gates::case {name} { variable cases; return [file join $cases $name] }

# A fresh folder under build/gates/tests for one test.
proc ::wsd::gates::dir {name} {
    variable work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Copy SRC to OUT with a planted-fault patch applied (never to the original).
proc ::wsd::gates::patched {src patchname out} {
    set patchfile [case $patchname]
    set fh [open $patchfile r]
    set head [gets $fh]
    close $fh
    if {![string match -nocase "*deliberate test bug*" $head]} {
        error "$patchfile: a planted fault must say 'deliberate test bug' in its first line"
    }
    exec patch -s -o $out $src $patchfile
    return $out
}

# Copy of FILE cut to its first FRACTION of bytes (a truncated input).
proc ::wsd::gates::truncated {file out {fraction 0.5}} {
    set fh [open $file rb]; set data [read $fh]; close $fh
    set fh [open $out wb]; puts -nonewline $fh [string range $data 0 [expr {int([string length $data] * $fraction)}]]; close $fh
    return $out
}

# Copy of FILE without the lines matching any of the glob PATTERNS.
proc ::wsd::gates::without_lines {file out args} {
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set keep {}
    foreach l $lines {
        set drop 0
        foreach p $args { if {[string match $p $l]} { set drop 1 } }
        if {!$drop} { lappend keep $l }
    }
    set fh [open $out w]; puts -nonewline $fh [join $keep \n]; close $fh
    return $out
}

proc ::wsd::gates::write {file text} {
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

proc ::wsd::gates::read_text {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    return $t
}

# The test cell, built once per variant (clean, or with a draw patch) by
# Magic, each step in its own process: GDS, extraction and LEF in DIR.
proc ::wsd::gates::cell {variant} {
    variable cells
    if {[dict exists $cells $variant]} { return [dict get $cells $variant] }
    set d [dir cell_$variant]
    foreach step {draw gds ext lef} { file copy [case gt_nmos_$step.tcl] $d }
    if {$variant ne "clean"} {
        file rename -force [file join $d gt_nmos_draw.tcl] [file join $d gt_nmos_draw.orig]
        patched [file join $d gt_nmos_draw.orig] gt_nmos_draw_$variant.patch [file join $d gt_nmos_draw.tcl]
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    foreach {step product} {draw gt_nmos.mag gds gt_nmos.gds ext gt_nmos_ext.spice lef gt_nmos.lef} {
        set r [run bash -c "cd '$d' && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile '$rc' gt_nmos_$step.tcl </dev/null >$step.log 2>&1"]
        if {[lindex $r 0] != 0 || ![file exists [file join $d $product]]} {
            error "Magic step $step of test cell $variant failed (see [file join $d $step.log]): $r"
        }
    }
    dict set cells $variant $d
    return $d
}

proc ::wsd::gates::kit_gds {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
}

namespace eval ::wsd::gates {
    variable drc_sh   [file join $flow drc drc.sh]
    variable count    [file join $flow drc count_drc.py]
    variable klvs_sh  [file join $flow lvs klayout_lvs.sh]
    variable klvs_chk [file join $flow lvs check_klayout_lvs.py]
    variable ng_sh    [file join $flow lvs netgen_lvs.sh]
    variable ng_prep  [file join $flow lvs netgen_prepare.tcl]
    variable ng_chk   [file join $flow lvs check_netgen.tcl]
    variable xor      [file join $flow xor originality.py]
    variable lef_cmp  [file join $flow lef compare_lef.tcl]
    variable lef_pins [file join $flow lef check_lef_pins.tcl]
    variable py       $::env(PYTHON_EXE)
}

# ---------------------------------------------------------------- DRC, §8.1
namespace eval ::wsd::gates {

test gates-drc-count-clean-passes {a report with categories and no items passes at drc_errors_max 0} -body {
    set r [run $py $count --topcell gt_nmos [case drc_clean_lyrdb.xml]]
    list [passed $r] [string match "*total 0*verdict PASS*" [lindex $r 1]]
} -result {pass 1}

test gates-drc-count-one-item-fails {exactly one item, one past drc_errors_max 0, fails} -body {
    failed [run $py $count --topcell gt_nmos [case drc_one_item_lyrdb.xml]] "*category M1.b 1*1 violation(s)*"
} -result fail

test gates-drc-count-one-category-fails {all items in one category, the others empty, fails} -body {
    failed [run $py $count --topcell gt_nmos [case drc_one_category_lyrdb.xml]] "*category pSD.k 3*3 violation(s) in 1 categories*"
} -result fail

test gates-drc-count-truncated-fails {a clean report cut in half fails as unparsable} -body {
    set f [truncated [case drc_clean_lyrdb.xml] [file join [dir drc_trunc] cut.lyrdb]]
    failed [run $py $count --topcell gt_nmos $f] "*not valid XML*"
} -result fail

test gates-drc-count-garbled-fails {an item naming an undeclared category fails} -body {
    set f [patched [case drc_one_item_lyrdb.xml] drc_undeclared_category.patch [file join [dir drc_garbled] g.lyrdb]]
    failed [run $py $count --topcell gt_nmos $f] "*undeclared category*"
} -result fail

test gates-drc-count-not-xml-fails {a file that is not a report database fails} -body {
    set f [write [file join [dir drc_notxml] x.lyrdb] "<html><body>no report</body></html>\n"]
    failed [run $py $count $f] "*not a KLayout report database*"
} -result fail

test gates-drc-count-missing-fails {a missing report fails} -body {
    failed [run $py $count [file join [dir drc_missing] none.lyrdb]] "*not found*"
} -result fail

test gates-drc-count-no-categories-fails {a report without categories (deck did not run) fails} -body {
    failed [run $py $count [case drc_no_categories_lyrdb.xml]] "*no categories*"
} -result fail

test gates-drc-count-main-deck-only-fails {a report without the extra-rule categories fails} -body {
    failed [run $py $count [case drc_main_only_lyrdb.xml]] "*extra-rule categories*"
} -result fail

test gates-drc-count-wrong-topcell-fails {a report of another top cell fails} -body {
    failed [run $py $count --topcell wsd_other [case drc_clean_lyrdb.xml]] "*expected 'wsd_other'*"
} -result fail

test gates-drc-count-limits-missing-fails {the limit cannot be read: fails} -body {
    failed [run $py $count --limits [file join [dir drc_nolimits] limits.tcl] [case drc_clean_lyrdb.xml]] "*limits file not found*"
} -result fail

test gates-drc-count-no-tclsh-fails {tclsh (reads config/limits.tcl) missing: fails} -body {
    failed [run env PATH=[::wsd::sandbox::path_without tclsh] $py $count [case drc_clean_lyrdb.xml]] "*tclsh not found*"
} -result fail

test gates-drc-sh-missing-gds-fails {drc.sh without its GDS fails} -body {
    set d [dir drc_sh_missing]
    failed [run $drc_sh [file join $d none.gds] gt_nmos $d] "*GDS not found*"
} -result fail

test gates-drc-sh-no-python-fails {drc.sh with PYTHON_EXE pointing to nothing fails} -body {
    set d [dir drc_sh_nopy]
    failed [run env PYTHON_EXE=[file join $d no python3] $drc_sh [case drc_clean_lyrdb.xml] gt_nmos $d] "*PYTHON_EXE is not an executable*"
} -result fail

test gates-drc-sh-no-klayout-fails {drc.sh without klayout on PATH fails} -body {
    set d [dir drc_sh_nokl]
    failed [run env PATH=[::wsd::sandbox::path_without klayout] $drc_sh [case drc_clean_lyrdb.xml] gt_nmos $d] "*klayout not found*"
} -result fail

test gates-drc-sh-usage-fails {drc.sh with a missing argument fails} -body {
    failed [run $drc_sh a.gds gt_nmos] "*usage*"
} -result fail

test gates-drc-real-garbled-gds-fails {a text file given as GDS: the kit run writes no report, the gate fails} -body {
    set d [dir drc_real_garbled]
    set g [write [file join $d gt_nmos.gds] "not a GDS stream\n"]
    failed [run $drc_sh $g gt_nmos [file join $d run]] "*report not written*"
} -result fail

test gates-drc-real-clean-passes {kit full deck on the Magic test cell: zero violations, gate passes} -body {
    set c [cell clean]
    set d [file join [dir drc_real_clean] run]
    set r [run $drc_sh [file join $c gt_nmos.gds] gt_nmos $d]
    list [passed $r] [string match "*total 0*verdict PASS*" [read_text [file join $d drc_summary.txt]]]
} -result {pass 1}

test gates-drc-real-m1-spacing-fails {§9 fault: Metal1 spacing 0.175 um, just below M1.b 0.18 um: kit deck flags it, gate fails} -body {
    set c [cell m1_spacing]
    set d [file join [dir drc_real_m1] run]
    set r [run $drc_sh [file join $c gt_nmos.gds] gt_nmos $d]
    list [failed $r "*violations counted*"] [string match "*category M1.b 1*total 1*verdict FAIL*" [read_text [file join $d drc_summary.txt]]]
} -result {fail 1}

test gates-drc-count-rule-class-missing-fails {a report without the categories of any one rule class of RULE_CLASSES (a class switched off) fails, naming the class; the clean report with all passes} -body {
    # The classes and their markers from count_drc.py itself, so that a
    # class added there is tried here too.
    set classes [exec $py -c "import sys; sys.path.insert(0, sys.argv\[1\]); import count_drc; print('\\n'.join(c\[0\] + ' ' + ' '.join(c\[1\]) for c in count_drc.RULE_CLASSES))" [file dirname $count]]
    set clean [read_text [case drc_clean_lyrdb.xml]]
    set res {}
    foreach line [split $classes \n] {
        set cls [lindex $line 0]
        set cut $clean
        foreach m [lrange $line 1 end] {
            regsub "  <category>\n   <name>[string map {. \\.} $m]</name>\n.*?  </category>\n" $cut {} cut
        }
        set f [write [file join [dir drc_class_$cls] r.lyrdb] $cut]
        lappend res $cls [failed [run $py $count --topcell gt_nmos $f] "*lacks $cls categories*"]
    }
    lappend res clean [passed [run $py $count --topcell gt_nmos [case drc_clean_lyrdb.xml]]]
} -result {main-deck fail extra-rule fail FEOL fail BEOL fail offgrid fail angle fail recommended fail forbidden-layer fail pin fail clean pass}

test gates-drc-real-offgrid-fails {a Metal1 box off the 5 nm grid (the case c-drc-options) added to the clean test cell: the kit deck flags metal1_drw_Offgrid, the gate fails} -body {
    set c [cell clean]
    set d [dir drc_real_offgrid]
    set g [file join $d gt_nmos.gds]
    set r [run $py [file join $::wsd::root tests lib offgrid_gds.py] [file join $c gt_nmos.gds] $g gt_nmos]
    if {[lindex $r 0] != 0} { error "offgrid_gds: $r" }
    set r [run $drc_sh $g gt_nmos [file join $d run]]
    list [failed $r "*violations counted*"] \
        [regexp {category metal1_drw_Offgrid [1-9][0-9]*\n} [read_text [file join $d run drc_summary.txt]]]
} -result {fail 1}

test gates-drc-no-offgrid-patch-fails {deliberate test bug (tests/fixtures/c-drc-options/drc_no_offgrid.patch, on a sandbox copy): the gate calling run_drc.py with --no_offgrid fails on the clean test cell and on the off-grid one, on the missing offgrid categories} -body {
    set box [::wsd::sandbox::copy gates_no_offgrid]
    ::wsd::sandbox::patch $box [file join $::wsd::root tests fixtures c-drc-options drc_no_offgrid.patch]
    set sh [file join $box flow drc drc.sh]
    set c [cell clean]
    set d [dir drc_no_offgrid]
    set g [file join $d gt_nmos.gds]
    set r [run $py [file join $::wsd::root tests lib offgrid_gds.py] [file join $c gt_nmos.gds] $g gt_nmos]
    if {[lindex $r 0] != 0} { error "offgrid_gds: $r" }
    list [string match "*--no_density --no_offgrid*" [read_text $sh]] \
        [failed [run $sh [file join $c gt_nmos.gds] gt_nmos [file join $d clean]] "*lacks offgrid categories*"] \
        [failed [run $sh $g gt_nmos [file join $d offgrid]] "*lacks offgrid categories*"]
} -result {1 fail fail}

test gates-drc-offgrid-helper-fails {the off-grid helper: a missing GDS, a cell it lacks or a wrong argument count fails} -body {
    set d [dir drc_offgrid_helper]
    set h [file join $::wsd::root tests lib offgrid_gds.py]
    list [lindex [run $py $h [file join $d none.gds] [file join $d o.gds] gt_nmos] 0] \
        [lindex [run $py $h [file join [cell clean] gt_nmos.gds] [file join $d o.gds] nokit_cell] 0] \
        [lindex [run $py $h a b] 0]
} -result {1 1 2}

# ------------------------------------------------------- KLayout LVS, §8.2
test gates-klvs-check-match-passes {log with the match line and a matching .lvsdb pass} -body {
    passed [run $py $klvs_chk --log [case klvs_match_log.txt] --lvsdb [case klvs_match_lvsdb.txt] --topcell gt_nmos]
} -result pass

test gates-klvs-check-mismatch-log-fails {log with "Netlists don't match" fails} -body {
    failed [run $py $klvs_chk --log [case klvs_mismatch_log.txt] --lvsdb [case klvs_match_lvsdb.txt] --topcell gt_nmos] "*mismatch*"
} -result fail

test gates-klvs-check-mismatch-lvsdb-fails {a .lvsdb whose circuits do not match fails even with a matching log} -body {
    failed [run $py $klvs_chk --log [case klvs_match_log.txt] --lvsdb [case klvs_mismatch_lvsdb.txt] --topcell gt_nmos] "*status NoMatch*"
} -result fail

test gates-klvs-check-missing-log-fails {a missing log fails} -body {
    failed [run $py $klvs_chk --log [file join [dir klvs_nolog] none.log] --lvsdb [case klvs_match_lvsdb.txt] --topcell gt_nmos] "*LVS log not found*"
} -result fail

test gates-klvs-check-missing-lvsdb-fails {a missing .lvsdb fails} -body {
    failed [run $py $klvs_chk --log [case klvs_match_log.txt] --lvsdb [file join [dir klvs_nodb] none.lvsdb] --topcell gt_nmos] "*LVS database not found*"
} -result fail

test gates-klvs-check-truncated-log-fails {a log cut before its result line fails} -body {
    set f [without_lines [case klvs_match_log.txt] [file join [dir klvs_cutlog] cut.log] "*Congratulations*" "*LVS Total Run time*"]
    failed [run $py $klvs_chk --log $f --lvsdb [case klvs_match_lvsdb.txt] --topcell gt_nmos] "*no 'Congratulations! Netlists match.' line*"
} -result fail

test gates-klvs-check-truncated-lvsdb-fails {a .lvsdb cut in half fails as unreadable} -body {
    set f [truncated [case klvs_match_lvsdb.txt] [file join [dir klvs_cutdb] cut.lvsdb]]
    failed [run $py $klvs_chk --log [case klvs_match_log.txt] --lvsdb $f --topcell gt_nmos] "*cannot read LVS database*"
} -result fail

test gates-klvs-check-wrong-topcell-fails {a .lvsdb without the named top cell fails} -body {
    failed [run $py $klvs_chk --log [case klvs_match_log.txt] --lvsdb [case klvs_match_lvsdb.txt] --topcell wsd_other] "*top cell 'wsd_other' is not among*"
} -result fail

test gates-klvs-sh-missing-cdl-fails {klayout_lvs.sh without its CDL fails} -body {
    set d [dir klvs_sh_nocdl]
    failed [run $klvs_sh [case drc_clean_lyrdb.xml] [file join $d none.cdl] gt_nmos $d] "*CDL not found*"
} -result fail

test gates-klvs-sh-no-python-fails {klayout_lvs.sh with PYTHON_EXE pointing to nothing fails} -body {
    set d [dir klvs_sh_nopy]
    failed [run env PYTHON_EXE=[file join $d no python3] $klvs_sh [case drc_clean_lyrdb.xml] [case gt_nmos.cdl] gt_nmos $d] "*PYTHON_EXE is not an executable*"
} -result fail

test gates-klvs-sh-no-klayout-fails {klayout_lvs.sh without klayout on PATH fails} -body {
    set d [dir klvs_sh_nokl]
    failed [run env PATH=[::wsd::sandbox::path_without klayout] $klvs_sh [case drc_clean_lyrdb.xml] [case gt_nmos.cdl] gt_nmos $d] "*klayout not found*"
} -result fail

test gates-klvs-real-garbled-gds-fails {a text file given as GDS: no database, the gate fails} -body {
    set d [dir klvs_real_garbled]
    set g [write [file join $d gt_nmos.gds] "not a GDS stream\n"]
    failed [run $klvs_sh $g [case gt_nmos.cdl] gt_nmos [file join $d run]] "*no parsed match*"
} -result fail

test gates-klvs-real-clean-passes {kit KLayout LVS on the Magic test cell against its hand-written CDL: match} -body {
    set c [cell clean]
    passed [run $klvs_sh [file join $c gt_nmos.gds] [case gt_nmos.cdl] gt_nmos [file join [dir klvs_real_clean] run]]
} -result pass

test gates-klvs-real-w-plus1p5-fails {§9 fault: one device W +1.5 % in the CDL: KLayout LVS fails} -body {
    set c [cell clean]
    set d [dir klvs_real_w15]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_w_plus1p5.patch [file join $d gt_nmos.cdl]]
    failed [run $klvs_sh [file join $c gt_nmos.gds] $cdl gt_nmos [file join $d run]] "*no parsed match*"
} -result fail

test gates-klvs-real-w-plus0p5-fails-exact-compare {W +0.5 %: the kit's KLayout deck compares W exactly, so it fails too (netgen passes it)} -body {
    set c [cell clean]
    set d [dir klvs_real_w05]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_w_plus0p5.patch [file join $d gt_nmos.cdl]]
    failed [run $klvs_sh [file join $c gt_nmos.gds] $cdl gt_nmos [file join $d run]] "*no parsed match*"
} -result fail

# Recorded behaviour, not a wish: the KLayout deck matches pins by name and a
# GDS has no port order, so a swap on the CDL .subckt line passes here; the
# netgen gate (gates-netgen-real-ports-swapped-*) is the one that fails it.
test gates-klvs-real-ports-swapped-passes-order-unchecked {D and G swapped on the CDL .subckt line: KLayout LVS still passes (port order not checked)} -body {
    set c [cell clean]
    set d [dir klvs_real_swap]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_ports_swapped.patch [file join $d gt_nmos.cdl]]
    passed [run $klvs_sh [file join $c gt_nmos.gds] $cdl gt_nmos [file join $d run]]
} -result pass

# ---------------------------------------------------------- netgen LVS, §8.2
test gates-netgen-check-match-passes {netgen output of a unique match passes} -body {
    passed [run tclsh $ng_chk [case netgen_match.out] gt_nmos wsd_lvs_wrap_gt_nmos]
} -result pass

test gates-netgen-check-property-errors-fails {output with "Property errors were found" fails} -body {
    failed [run tclsh $ng_chk [case netgen_property_errors.out] gt_nmos] "*property errors*"
} -result fail

test gates-netgen-check-property-wrapped-fails {wrapped run: property error inside the cell while the final line says "Circuits match uniquely." fails} -body {
    failed [run tclsh $ng_chk [case netgen_property_wrapped.out] gt_nmos wsd_lvs_wrap_gt_nmos] "*Netlists match uniquely with property errors*"
} -result fail

test gates-netgen-check-pin-mismatch-fails {output with a pin-matching failure fails} -body {
    failed [run tclsh $ng_chk [case netgen_pin_mismatch.out] gt_nmos wsd_lvs_wrap_gt_nmos] "*Mismatch*"
} -result fail

test gates-netgen-check-pin-final-line-only-fails {pin failure shown only by its final line still fails} -body {
    set f [without_lines [case netgen_pin_mismatch.out] [file join [dir ng_pinfinal] out.txt] "*Mismatch*" "*altered to match*"]
    failed [run tclsh $ng_chk $f gt_nmos wsd_lvs_wrap_gt_nmos] "*failed pin matching*"
} -result fail

test gates-netgen-check-no-final-line-fails {a match output without its "Final result:" line fails} -body {
    set f [without_lines [case netgen_match.out] [file join [dir ng_nofinal] out.txt] "Final result:*"]
    failed [run tclsh $ng_chk $f gt_nmos wsd_lvs_wrap_gt_nmos] "*no \"Final result:\" line*"
} -result fail

test gates-netgen-check-wrapper-not-compared-fails {a match output that never compared the wrapper fails} -body {
    failed [run tclsh $ng_chk [case netgen_match.out] gt_nmos wsd_lvs_wrap_other] "*no comparison of cell wsd_lvs_wrap_other*"
} -result fail

test gates-netgen-check-missing-fails {a missing netgen output fails} -body {
    failed [run tclsh $ng_chk [file join [dir ng_missing] none.out] gt_nmos] "*not found*"
} -result fail

test gates-netgen-check-empty-fails {an empty netgen output fails} -body {
    failed [run tclsh $ng_chk [write [file join [dir ng_empty] out.txt] ""] gt_nmos] "*empty*"
} -result fail

test gates-netgen-prepare-converts {M/R CDL devices become X calls with lower-case w/l; wrapper by position in schematic order} -body {
    set d [dir ng_prep]
    set r [run tclsh $ng_prep [case gt_mix_ext.spice] [case gt_mix.cdl] gt_mix $d]
    set s [read_text [file join $d schematic_wrapped.spice]]
    set l [read_text [file join $d layout_wrapped.spice]]
    list [passed $r] [lindex $r 1] \
        [regexp -line {^XMM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2$} $s] \
        [regexp -line {^XRR1 D R B rppd w=0.5u l=2.3u b=0$} $s] \
        [regexp -line {^X1 D G S B R gt_mix$} $s] [regexp -line {^X1 D G S B R gt_mix$} $l]
} -result {pass wsd_lvs_wrap_gt_mix 1 1 1 1}

test gates-netgen-raw-m-devices-do-not-match {why the CDL is converted: netgen reads M devices unlike Magic's X devices, so the raw pair fails} -body {
    set d [dir ng_raw]
    file copy [case gt_mix_ext.spice] [file join $d ext.spice]
    file copy [case gt_mix.cdl] [file join $d sch.spice]
    set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    run bash -c "cd '$d' && netgen -batch lvs 'ext.spice gt_mix' 'sch.spice gt_mix' '$setup' out.txt >stdout.txt 2>&1"
    failed [run tclsh $ng_chk [file join $d out.txt] gt_mix] "*do not match*"
} -result fail

test gates-netgen-prepare-unknown-element-fails {a CDL element the gate cannot convert (C) is refused, not dropped} -body {
    set d [dir ng_cap]
    set cdl [patched [case gt_mix.cdl] gt_mix_cdl_capacitor.patch [file join $d gt_mix.cdl]]
    failed [run tclsh $ng_prep [case gt_mix_ext.spice] $cdl gt_mix $d] "*element type not handled*"
} -result fail

test gates-netgen-prepare-no-w-fails {a device without W (never compared) is refused} -body {
    set d [dir ng_now]
    set cdl [patched [case gt_mix.cdl] gt_mix_cdl_no_w.patch [file join $d gt_mix.cdl]]
    failed [run tclsh $ng_prep [case gt_mix_ext.spice] $cdl gt_mix $d] "*without w=*"
} -result fail

test gates-netgen-prepare-port-count-fails {extracted and schematic port counts differ: fails} -body {
    set d [dir ng_ports]
    set cdl [write [file join $d s.cdl] ".SUBCKT gt_mix D G S B\nMM1 D G S B sg13_lv_nmos W=2u L=0.13u ng=2\n.ENDS\n"]
    failed [run tclsh $ng_prep [case gt_mix_ext.spice] $cdl gt_mix $d] "*port counts differ*"
} -result fail

test gates-netgen-prepare-missing-topcell-fails {TOPCELL absent from the extraction: fails} -body {
    failed [run tclsh $ng_prep [case gt_mix_ext.spice] [case gt_nmos.cdl] gt_nmos [dir ng_notop]] "*extracted netlist * has no .subckt gt_nmos*"
} -result fail

test gates-netgen-sh-missing-extraction-fails {netgen_lvs.sh without the extracted netlist fails} -body {
    set d [dir ng_sh_noext]
    failed [run $ng_sh [file join $d none.spice] [case gt_mix.cdl] gt_mix $d] "*extracted netlist not found*"
} -result fail

test gates-netgen-sh-missing-schematic-fails {netgen_lvs.sh without the schematic fails} -body {
    set d [dir ng_sh_nosch]
    failed [run $ng_sh [case gt_mix_ext.spice] [file join $d none.cdl] gt_mix $d] "*schematic netlist not found*"
} -result fail

test gates-netgen-sh-no-netgen-fails {netgen_lvs.sh without netgen on PATH fails} -body {
    set d [dir ng_sh_nong]
    failed [run env PATH=[::wsd::sandbox::path_without netgen] $ng_sh [case gt_mix_ext.spice] [case gt_mix.cdl] gt_mix $d] "*netgen not found*"
} -result fail

test gates-netgen-mix-clean-passes {2-finger nmos and rppd (Magic form) against the M/R CDL (W summed): match} -body {
    passed [run $ng_sh [case gt_mix_ext.spice] [case gt_mix.cdl] gt_mix [dir ng_mix_clean]]
} -result pass

test gates-netgen-mix-w-plus1p5-fails {total W +1.5 % against two fingers: property error, fails} -body {
    set d [dir ng_mix_w15]
    set cdl [patched [case gt_mix.cdl] gt_mix_cdl_w_plus1p5.patch [file join $d gt_mix.cdl]]
    failed [run $ng_sh [case gt_mix_ext.spice] $cdl gt_mix [file join $d run]] "*property errors*"
} -result fail

test gates-netgen-mix-res-l-plus1p5-fails {rppd L +1.5 %: property error, fails} -body {
    set d [dir ng_mix_l15]
    set cdl [patched [case gt_mix.cdl] gt_mix_cdl_res_l_plus1p5.patch [file join $d gt_mix.cdl]]
    failed [run $ng_sh [case gt_mix_ext.spice] $cdl gt_mix [file join $d run]] "*property errors*"
} -result fail

test gates-netgen-mix-res-l-plus0p5-passes {rppd L +0.5 %: inside the setup's 1 %, passes} -body {
    set d [dir ng_mix_l05]
    set cdl [patched [case gt_mix.cdl] gt_mix_cdl_res_l_plus0p5.patch [file join $d gt_mix.cdl]]
    passed [run $ng_sh [case gt_mix_ext.spice] $cdl gt_mix [file join $d run]]
} -result pass

test gates-netgen-real-clean-passes {Magic extraction of the test cell against its CDL: unique match} -body {
    set c [cell clean]
    passed [run $ng_sh [file join $c gt_nmos_ext.spice] [case gt_nmos.cdl] gt_nmos [dir ng_real_clean]]
} -result pass

test gates-netgen-real-w-plus1p5-fails {§9 fault: W +1.5 % in the CDL: netgen gate fails (property error)} -body {
    set c [cell clean]
    set d [dir ng_real_w15]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_w_plus1p5.patch [file join $d gt_nmos.cdl]]
    failed [run $ng_sh [file join $c gt_nmos_ext.spice] $cdl gt_nmos [file join $d run]] "*property errors*"
} -result fail

test gates-netgen-real-w-plus0p5-passes {W +0.5 %: inside the setup's 1 %, netgen gate passes} -body {
    set c [cell clean]
    set d [dir ng_real_w05]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_w_plus0p5.patch [file join $d gt_nmos.cdl]]
    passed [run $ng_sh [file join $c gt_nmos_ext.spice] $cdl gt_nmos [file join $d run]]
} -result pass

test gates-netgen-real-ports-swapped-schematic-fails {§9 fault: D and G swapped on the CDL .subckt line: the positional wrapper makes netgen fail} -body {
    set c [cell clean]
    set d [dir ng_real_swap_sch]
    set cdl [patched [case gt_nmos.cdl] gt_nmos_cdl_ports_swapped.patch [file join $d gt_nmos.cdl]]
    failed [run $ng_sh [file join $c gt_nmos_ext.spice] $cdl gt_nmos [file join $d run]] "*Mismatch*"
} -result fail

test gates-netgen-real-ports-swapped-layout-fails {D and G swapped in the layout's port order (extracted .subckt line): netgen gate fails} -body {
    set c [cell ports_swapped]
    set ext [read_text [file join $c gt_nmos_ext.spice]]
    list [regexp -line {^\.subckt gt_nmos G D S B$} $ext] \
        [failed [run $ng_sh [file join $c gt_nmos_ext.spice] [case gt_nmos.cdl] gt_nmos [dir ng_real_swap_lay]] "*Mismatch*"]
} -result {1 fail}

# ------------------------------------------------------- originality, §8.6
test gates-xor-own-cell-passes {the Magic test cell equals no kit cell} -body {
    set c [cell clean]
    set r [run $py $xor [file join $c gt_nmos.gds] gt_nmos]
    list [passed $r] [regexp {compared with ([0-9]+) kit cells} [lindex $r 1] -> n] [expr {$n > 50}]
} -result {pass 1 1}

foreach {name kitcell dx dy opts} {
    renamed  sg13g2_inv_1   0      0    {}
    shifted  sg13g2_inv_1   10.005 -3.1 {}
    mirrored sg13g2_dfrbp_1 7      5    --mirror
} {
    test gates-xor-kit-copy-$name-fails "a $name copy of kit cell $kitcell is caught" -body {
        set d [dir xor_$name]
        set g [file join $d copy.gds]
        set r [run $py [case make_kit_copy.py] [kit_gds] $kitcell wsd_copy $dx $dy $g {*}$opts]
        if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
        failed [run $py $xor $g wsd_copy] "*equals kit cell(s): $kitcell *"
    } -result fail
}

test gates-xor-kit-copy-extra-m1-passes {a kit copy with one added Metal1 box is no longer equal: passes} -body {
    set d [dir xor_extra]
    set g [file join $d copy.gds]
    set r [run $py [case make_kit_copy.py] [kit_gds] sg13g2_inv_1 wsd_copy 1 1 $g --extra-m1]
    if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
    passed [run $py $xor $g wsd_copy]
} -result pass

# A GDS written at dbu 0.0005 um holds the same shapes in twice as many
# database units: only the gate's rescaling branch lines it up with the kit.
test gates-xor-kit-copy-dbu-fails {a renamed copy of kit cell sg13g2_inv_1 written at dbu 0.0005 um is caught} -body {
    set d [dir xor_dbu]
    set g [file join $d copy.gds]
    set r [run $py [case make_kit_copy.py] [kit_gds] sg13g2_inv_1 wsd_copy 0 0 $g --dbu 0.0005]
    if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
    failed [run $py $xor $g wsd_copy] "*equals kit cell(s): sg13g2_inv_1 *"
} -result fail

# Control: the rescale must not make every cell equal.
test gates-xor-kit-copy-dbu-extra-m1-passes {the dbu 0.0005 um copy with one added Metal1 box is no longer equal: passes} -body {
    set d [dir xor_dbu_extra]
    set g [file join $d copy.gds]
    set r [run $py [case make_kit_copy.py] [kit_gds] sg13g2_inv_1 wsd_copy 0 0 $g --dbu 0.0005 --extra-m1]
    if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
    passed [run $py $xor $g wsd_copy]
} -result pass

# The planted fault skips the rescale exactly when the units differ (and
# scales by 1 when they are equal), so only the dbu case above catches it.
test gates-xor-dbu-inverted-mutant-caught {with the dbu comparison inverted (patched copy) the dbu 0.0005 um kit copy passes: gates-xor-kit-copy-dbu-fails catches that mutant} -body {
    set d [dir xor_dbu_mutant]
    set g [file join $d copy.gds]
    set r [run $py [case make_kit_copy.py] [kit_gds] sg13g2_inv_1 wsd_copy 0 0 $g --dbu 0.0005]
    if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
    set mutant [patched $xor originality_dbu_inverted.patch [file join $d originality.py]]
    list [failed [run $py $xor $g wsd_copy] "*equals kit cell(s): sg13g2_inv_1 *"] \
        [passed [run $py $mutant $g wsd_copy]]
} -result {fail pass}

test gates-xor-no-layers-fails {a cell without Activ, GatPoly and Metal1 fails} -body {
    set d [dir xor_nolayers]
    set g [file join $d copy.gds]
    set r [run $py [case make_kit_copy.py] [kit_gds] sg13g2_inv_1 wsd_copy 0 0 $g --drop-compared]
    if {[lindex $r 0] != 0} { error "cannot make the copy: $r" }
    failed [run $py $xor $g wsd_copy] "*none of the compared layers*"
} -result fail

test gates-xor-missing-gds-fails {our GDS missing: fails} -body {
    failed [run $py $xor [file join [dir xor_nogds] none.gds] gt_nmos] "*GDS not found*"
} -result fail

test gates-xor-garbled-gds-fails {our GDS garbled: fails} -body {
    set g [write [file join [dir xor_garbled] g.gds] "not a GDS stream\n"]
    failed [run $py $xor $g gt_nmos] "*cannot read GDS*"
} -result fail

test gates-xor-missing-topcell-fails {top cell not in our GDS: fails} -body {
    set c [cell clean]
    failed [run $py $xor [file join $c gt_nmos.gds] wsd_other] "*top cell 'wsd_other' not in*"
} -result fail

test gates-xor-missing-kit-gds-fails {kit standard-cell GDS missing: fails} -body {
    set c [cell clean]
    failed [run $py $xor [file join $c gt_nmos.gds] gt_nmos --kit-gds [file join [dir xor_nokit] none.gds]] "*kit standard-cell GDS not found*"
} -result fail

test gates-xor-no-pdk-root-fails {PDK_ROOT unset (kit GDS cannot be found): fails} -body {
    set c [cell clean]
    failed [run env -u PDK_ROOT $py $xor [file join $c gt_nmos.gds] gt_nmos] "*PDK_ROOT is not set*"
} -result fail

test gates-xor-no-klayout-module-fails {klayout module not importable: fails} -body {
    set d [dir xor_nomodule]
    file mkdir [file join $d klayout]
    write [file join $d klayout __init__.py] "raise ImportError('klayout hidden by tests/gates.test')\n"
    failed [run env PYTHONPATH=$d $py $xor [case drc_clean_lyrdb.xml] gt_nmos] "*klayout module not importable*"
} -result fail

# ----------------------------------------------------------- LEF view, §8.5
test gates-lef-compare-equal-passes {a LEF equals its copy} -body {
    set d [dir lef_equal]
    file copy [case gt_nmos.lef] [file join $d r.lef]
    passed [run tclsh $lef_cmp [case gt_nmos.lef] [file join $d r.lef]]
} -result pass

test gates-lef-compare-comment-only-passes {a difference in a comment line only: passes} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_comment_only.patch [file join [dir lef_comment] r.lef]]
    passed [run tclsh $lef_cmp [case gt_nmos.lef] $f]
} -result pass

test gates-lef-compare-coord-changed-fails {one coordinate changed by 0.005 um: fails} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_coord_changed.patch [file join [dir lef_coord] r.lef]]
    failed [run tclsh $lef_cmp [case gt_nmos.lef] $f] "*differ at*RECT 0.535*"
} -result fail

test gates-lef-compare-truncated-fails {a regenerated LEF cut short: fails} -body {
    set f [truncated [case gt_nmos.lef] [file join [dir lef_cut] r.lef] 0.8]
    failed [run tclsh $lef_cmp [case gt_nmos.lef] $f] "*LEF compare FAIL*"
} -result fail

test gates-lef-compare-missing-committed-fails {committed LEF missing: fails} -body {
    failed [run tclsh $lef_cmp [file join [dir lef_nocommit] none.lef] [case gt_nmos.lef]] "*file not found*"
} -result fail

test gates-lef-compare-missing-regenerated-fails {regenerated LEF missing: fails} -body {
    failed [run tclsh $lef_cmp [case gt_nmos.lef] [file join [dir lef_noregen] none.lef]] "*file not found*"
} -result fail

test gates-lef-compare-empty-fails {two empty files are no LEF: fails} -body {
    set d [dir lef_empty]
    failed [run tclsh $lef_cmp [write [file join $d a.lef] ""] [write [file join $d b.lef] ""]] "*no MACRO*"
} -result fail

# Two LEFs in folder D that differ only in length: long.lef is the fixture with a
# leading comment line (so file line numbers differ from non-comment line
# numbers) and without its trailing blank line (so its last non-comment line
# has text); short.lef is long.lef without that last line, "END LIBRARY"
# (line 55 of long.lef). Returns {long short}.
proc ::wsd::gates::lef_length_pair {d} {
    set long [write [file join $d long.lef] \
        "# leading comment: file line numbers count it\n[string trimright [read_text [case gt_nmos.lef]]]\n"]
    return [list $long [without_lines $long [file join $d short.lef] "END LIBRARY"]]
}

test gates-lef-compare-committed-shorter-fails {committed LEF one line shorter: fails naming the regenerated file, the count, its line and text} -body {
    lassign [lef_length_pair [dir lef_short_committed]] long short
    failed [run tclsh $lef_cmp $short $long] \
        "LEF compare FAIL: $long has 1 more non-comment line(s), first at line 55: END LIBRARY\n*"
} -result fail

test gates-lef-compare-regenerated-shorter-fails {regenerated LEF one line shorter: fails naming the committed file, the count, its line and text} -body {
    lassign [lef_length_pair [dir lef_short_regenerated]] long short
    failed [run tclsh $lef_cmp $long $short] \
        "LEF compare FAIL: $long has 1 more non-comment line(s), first at line 55: END LIBRARY\n*"
} -result fail

# The planted fault swaps the two length branches: the shorter file is named
# with "0 more" and no line, so the exact message tests above catch it.
test gates-lef-compare-branches-swapped-mutant-caught {with the length branches swapped (patched copy) a shorter committed LEF gives "0 more ... first at line :": gates-lef-compare-committed-shorter-fails catches that mutant} -body {
    set d [dir lef_swapped_mutant]
    lassign [lef_length_pair $d] long short
    set mutant [patched $lef_cmp compare_lef_branches_swapped.patch [file join $d compare_lef.tcl]]
    set want "LEF compare FAIL: $long has 1 more non-comment line(s), first at line 55: END LIBRARY\n*"
    set r [run tclsh $mutant $short $long]
    list [failed [run tclsh $lef_cmp $short $long] $want] [string match $want [lindex $r 1]] \
        [failed $r "LEF compare FAIL: $short has 0 more non-comment line(s), first at line : \n*"]
} -result {fail 0 fail}

test gates-lef-pins-passes {every pin of the test cell LEF has a RECT inside SIZE} -body {
    set r [run tclsh $lef_pins [case gt_nmos.lef]]
    list [passed $r] [string match "*4 pins, 4 pin rects*" [lindex $r 1]]
} -result {pass 1}

test gates-lef-pins-at-edge-passes {a pin touching the cell edge (just inside): passes} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_pin_at_edge.patch [file join [dir lef_edge] p.lef]]
    passed [run tclsh $lef_pins $f]
} -result pass

test gates-lef-pins-outside-fails {§9 fault: a pin moved 0.005 um past the cell edge: fails} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_pin_outside.patch [file join [dir lef_outside] p.lef]]
    failed [run tclsh $lef_pins $f] "*PIN B RECT*outside the cell*"
} -result fail

test gates-lef-pins-no-rect-fails {a PORT without RECT: fails} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_no_rect.patch [file join [dir lef_norect] p.lef]]
    failed [run tclsh $lef_pins $f] "*PIN G has a PORT without RECT*"
} -result fail

test gates-lef-pins-no-port-fails {a PIN without PORT: fails} -body {
    set f [patched [case gt_nmos.lef] gt_nmos_lef_no_port.patch [file join [dir lef_noport] p.lef]]
    failed [run tclsh $lef_pins $f] "*PIN S has no PORT*"
} -result fail

test gates-lef-pins-truncated-fails {a LEF cut short: fails} -body {
    set f [truncated [case gt_nmos.lef] [file join [dir lef_pincut] p.lef] 0.4]
    failed [run tclsh $lef_pins $f] "*LEF pin check FAIL*"
} -result fail

test gates-lef-pins-missing-fails {a missing LEF: fails} -body {
    failed [run tclsh $lef_pins [file join [dir lef_pinmissing] none.lef]] "*file not found*"
} -result fail

test gates-lef-real-regenerated-equals-committed {Magic's LEF of the test cell equals the committed fixture and passes the pin check} -body {
    set c [cell clean]
    list [passed [run tclsh $lef_cmp [case gt_nmos.lef] [file join $c gt_nmos.lef]]] \
        [passed [run tclsh $lef_pins [file join $c gt_nmos.lef]]]
} -result {pass pass}

}

if {![info exists ::wsd::in_runner]} {cleanupTests}
