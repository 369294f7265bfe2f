# The row template (config/row_template.tcl, whetstone-div specification,
# §3) against a recomputation of its own: every value from the rule values
# of flow/magic/rules.tcl and the kit's tech LEF, by formulas written here
# in integer nanometres, never by calling the template's procs. A value the
# template hard-codes instead of deriving shows when one rule is changed in
# a child interpreter: the template's values must follow the changed rule.
# Also: the tech LEF figures the template cites, the limits' row height and
# site width, the committed SITE LEF and OpenROAD's reading of it.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}

namespace eval ::wsd::rtt {
    variable tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

    # um -> integer nm, and back.
    proc nm {v} { expr {int(round($v * 1000.0))} }
    proc um {n} { expr {$n / 1000.0} }
    # Half of N nm, up to the 5 nm manufacturing grid.
    proc half_up {n} { expr {(($n + 9) / 10) * 5} }

    # The figures the template cites from the tech LEF, read from the file:
    # LAYER Metal1 / Metal2 PITCH, LAYER Via1 ENCLOSURE BELOW, and the
    # Metal1 and cut rectangles of VIA Via1_XX.
    proc tech {} {
        variable tech_lef
        set f [open $tech_lef r]; set text [read $f]; close $f
        set out [dict create]
        foreach layer {Metal1 Metal2} key {m1_pitch m2_pitch} {
            if {![regexp "\\nLAYER $layer\\n(.*?)\\nEND $layer\\n" $text -> body]
                    || ![regexp {\n\s*PITCH\s+([0-9.]+)\s*;} $body -> p]} { error "no LAYER $layer PITCH in $tech_lef" }
            dict set out $key $p
        }
        if {![regexp {\nLAYER Via1\n(.*?)\nEND Via1\n} $text -> body]
                || ![regexp {\n\s*ENCLOSURE BELOW\s+([0-9.]+)\s+([0-9.]+)\s*;} $body -> e1 e2]} { error "no Via1 ENCLOSURE BELOW in $tech_lef" }
        dict set out via1_enc_below [list $e1 $e2]
        set i [string first "Via1_XX DEFAULT\n" $text]
        set j [string first "END Via1_XX\n" $text $i]
        set body [string range $text $i $j]
        if {$i < 0 || $j < 0
                || ![regexp {LAYER Metal1 ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $body -> x0 y0 x1 y1]
                || ![regexp {LAYER Via1 ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $body -> c0 - c1 -]} {
            error "no VIA Via1_XX with Metal1 and Via1 rectangles in $tech_lef"
        }
        dict set out via1xx_m1 [list [um [expr {[nm $x1] - [nm $x0]}]] [um [expr {[nm $y1] - [nm $y0]}]]]
        dict set out via1_cut [um [expr {[nm $c1] - [nm $c0]}]]
        return $out
    }

    # The rule values of flow/magic/rules.tcl, in a child interpreter.
    proc rules {} {
        set i [interp create]
        $i eval [list source [file join $::wsd::root flow magic rules.tcl]]
        set out [$i eval {
            set d {}
            foreach v [info vars ::wsd::rule::*] { lappend d [namespace tail $v] [set $v] }
            set d
        }]
        interp delete $i
        return $out
    }

    # The template's values after sourcing it in a child interpreter whose
    # rules were first changed by RULE_CHANGES (name value ...) and whose
    # tech LEF figures then by TECH_CHANGES (key value ...): a dict.
    proc template {{rule_changes {}} {tech_changes {}}} {
        set i [interp create]
        $i eval [list namespace eval ::wsd [list set root $::wsd::root]]
        $i eval [list source [file join $::wsd::root flow magic rules.tcl]]
        foreach {k v} $rule_changes {
            if {![$i eval [list info exists ::wsd::rule::$k]]} { interp delete $i; error "no rule $k" }
            $i eval [list set ::wsd::rule::$k $v]
        }
        set rc [catch {
            $i eval [list source [file join $::wsd::root config row_template.tcl]]
            foreach {k v} $tech_changes {
                $i eval [list dict set ::wsd::row::techlef $k [list $v changed]]
            }
            if {[llength $tech_changes]} { $i eval ::wsd::row::derive }
            $i eval {
                set d {}
                foreach n [::wsd::row::names] { lappend d $n [::wsd::row::value $n] }
                set d
            }
        } out]
        interp delete $i
        if {$rc} { error "the template did not derive: $out" }
        return $out
    }

    # The recomputation: R the rule values, T {m1_pitch m2_pitch}. Each
    # entry: name {value_nm rule_tags}; tags the rule names its derivation
    # must cite. Values in nm so every sum is exact.
    proc expect {R T} {
        foreach {k v} $R { set $k [nm $v] }
        set p1 [nm [dict get $T m1_pitch]]
        set p2 [nm [dict get $T m2_pitch]]
        set e [dict create]
        dict set e tracks [list 8000 {§3}]                     ;# 8 tracks (a count, x1000)
        dict set e track_pitch [list $p1 {Metal1 PITCH}]
        dict set e height [list [expr {8 * $p1}] {}]
        dict set e site_width [list $p2 {Metal2 PITCH}]
        set lw [expr {$via + 2 * $via1_endcap}]
        set lh [expr {$via + 2 * $via1_enc}]
        dict set e via1_landing_w [list $lw {V1.a V1.c1}]
        dict set e via1_landing_h [list $lh {V1.a V1.c}]
        # The rail's inner edge is M1.b below the first track's landing.
        set rail [expr {2 * ($p1 - $lh / 2 - $m1_space)}]
        dict set e rail_width [list $rail {M1.b}]
        dict set e edge_activ [list [half_up $act_space] {Act.b}]
        dict set e edge_poly [list [half_up $gat_space] {Gat.b}]
        dict set e edge_m1 [list [half_up $m1_space] {M1.b}]
        set epsd [half_up $psd_space]
        dict set e edge_psd [list $epsd {pSD.b}]
        dict set e gate_track [list 3000 {}]
        set gy [expr {3 * $p1}]
        dict set e gate_y [list $gy {}]
        set pad [expr {$cont + 2 * $gat_enc_cont}]
        dict set e gate_pad [list $pad {Cnt.a Cnt.d}]
        dict set e nmos_bottom [list [expr {[half_up $gat_space] + $gat_endcap}] {Gat.c}]
        set a [expr {$pad / 2 + $gat_act_space}]
        set b [expr {$cont / 2 + $pcont_act}]
        set ntop [expr {$gy - ($a > $b ? $a : $b)}]
        dict set e nmos_top [list $ntop {Gat.d Cnt.e}]
        set nwb [expr {$ntop + $nw_space_nact}]
        dict set e nwell_bottom [list $nwb {NW.d}]
        dict set e nwell_top [list [expr {8 * $p1}] {}]
        dict set e psd_bottom [list $nwb {}]
        set pbot [expr {$nwb + $nw_enc_pact}]
        dict set e pmos_bottom [list $pbot {NW.c}]
        dict set e psd_top [list [expr {8 * $p1 - $epsd}] {}]
        set a [expr {$epsd + $psd_enc_pgate}]
        set b [expr {[half_up $gat_space] + $gat_endcap}]
        set ptop [expr {8 * $p1 - ($a > $b ? $a : $b)}]
        dict set e pmos_top [list $ptop {pSD.i Gat.c}]
        dict set e nmos_w_max [list [expr {$ntop - [half_up $gat_space] - $gat_endcap}] {}]
        dict set e pmos_w_max [list [expr {$ptop - $pbot}] {}]
        dict set e contacted_pitch [list [expr {$gat_width + 2 * $cont_gat + $cont}] {Gat.a Cnt.f Cnt.a}]
        set pti [expr {$epsd + $psd_enc_ptie}]
        dict set e ptie_inset [list $pti {pSD.c1}]
        set a [expr {$nwb - $nw_space_ptie}]
        set b [expr {$nwb - $psd_space - $psd_enc_ptie}]
        dict set e ptie_top [list [expr {$a < $b ? $a : $b}] {NW.f pSD.b pSD.c1}]
        dict set e tap_psd_stub [list $psd_width {pSD.a}]
        set nti [expr {$psd_width + $psd_space_ntie}]
        dict set e ntie_inset [list $nti {pSD.d1}]
        dict set e ntie_cont_inset [list [expr {$psd_width + $psd_space_cont}] {Cnt.g1}]
        dict set e ntie_bottom [list [expr {$nwb + $nw_enc_ntie}] {NW.e}]
        dict set e ntie_top [list [expr {8 * $p1 - $nw_enc_ntie}] {NW.e}]
        dict set e tap_sites [list 2000 {}]
        set tw [expr {2 * $p2}]
        dict set e tap_width [list $tw {}]
        # Two taps' ties may stand 2 x LU apart (the farthest device is
        # midway); left edge to left edge adds the tap and drops both insets.
        set lu [expr {$lu_ntie < $lu_ptie ? $lu_ntie : $lu_ptie}]
        set inset [expr {$pti > $nti ? $pti : $nti}]
        set span [expr {2 * $lu + $tw - 2 * $inset}]
        dict set e tap_pitch_max [list [expr {($span / $p2) * $p2}] {LU.a LU.b}]
        return $e
    }
    proc values {e} { dict map {k v} $e { um [lindex $v 0] } }
    # Names whose values differ between dicts A and B (same keys).
    proc differ {a b} {
        set out {}
        dict for {k v} $a {
            if {![dict exists $b $k] || abs($v - [dict get $b $k]) > 1e-9} { lappend out $k }
        }
        return $out
    }
    proc techT {} { set t [tech]; dict create m1_pitch [dict get $t m1_pitch] m2_pitch [dict get $t m2_pitch] }
}

source [file join $::wsd::root config row_template.tcl]
source [file join $::wsd::root config limits.tcl]

test row-template-tech-lef "the tech LEF's Metal1 and Metal2 pitches are the template's; its Via1 Metal1 enclosure is V1.c / V1.c1 and Via1_XX's Metal1 is the template's landing" -body {
    set t [::wsd::rtt::tech]
    set R [::wsd::rtt::rules]
    list [dict get $t m1_pitch] [lindex [dict get $::wsd::row::techlef m1_pitch] 0] \
        [dict get $t m2_pitch] [lindex [dict get $::wsd::row::techlef m2_pitch] 0] \
        [expr {[lindex [dict get $t via1_enc_below] 0] == [dict get $R via1_enc] && [lindex [dict get $t via1_enc_below] 1] == [dict get $R via1_endcap]}] \
        [expr {[dict get $t via1_cut] == [dict get $R via]}] \
        [expr {[dict get $t via1xx_m1] == [list [::wsd::row::value via1_landing_w] [::wsd::row::value via1_landing_h]]}]
} -result {0.42 0.42 0.48 0.48 1 1 1}

test row-template-names "the template derives exactly the values recomputed here (a new value needs its recomputation)" -body {
    set e [::wsd::rtt::expect [::wsd::rtt::rules] [::wsd::rtt::techT]]
    set mine [lsort [dict keys $e]]
    set theirs [lsort [::wsd::row::names]]
    list [llength $mine] [expr {$mine eq $theirs ? "same names" : "template: $theirs; here: $mine"}]
} -result {35 {same names}}

foreach {name entry} [::wsd::rtt::expect [::wsd::rtt::rules] [::wsd::rtt::techT]] {
    lassign $entry want_nm tags
    test row-template-value-$name "template value $name equals the recomputation ([::wsd::rtt::um $want_nm] um) and its derivation cites [expr {[llength $tags] ? $tags : {nothing further}}]" -body {
        set got [::wsd::row::value $name]
        set why [::wsd::row::why $name]
        list [expr {abs($got - [::wsd::rtt::um $want_nm]) < 1e-9 ? "equal" : "template $got, recomputed [::wsd::rtt::um $want_nm]"}] \
            [lmap tag $tags { expr {[string first $tag $why] >= 0 ? [continue] : "why lacks $tag: $why"} }]
    } -result {equal {}}
}

# The example of the brief case: M1.b 0.20 moves the rail and the edge margin.
test row-template-m1b-changed "M1.b 0.20: the template follows (rail_width, edge_m1), the old expectation no longer matches" -body {
    set R [::wsd::rtt::rules]
    set T [::wsd::rtt::techT]
    set old [::wsd::rtt::values [::wsd::rtt::expect $R $T]]
    dict set R m1_space 0.20
    set new [::wsd::rtt::values [::wsd::rtt::expect $R $T]]
    set got [::wsd::rtt::template {m1_space 0.20}]
    list [::wsd::rtt::differ $got $new] [lsort [::wsd::rtt::differ $got $old]] [dict get $got rail_width] [dict get $got edge_m1]
} -result {{} {edge_m1 rail_width} 0.23 0.1}

# Every rule the recomputation reads, changed by one step (10 nm; 1 um for
# the latch-up distances; pSD.i down so the PMOS band keeps it; NW.f by
# 0.2 um, the least that moves ptie_top past its pSD bound): the
# template's values equal the recomputation with the changed rule, and
# differ from the unchanged recomputation where that rule enters.
namespace eval ::wsd::rtt {
    variable steps {
        act_space 0.01 gat_space 0.01 gat_endcap 0.01 gat_act_space 0.01 gat_width 0.01
        cont 0.01 gat_enc_cont 0.01 pcont_act 0.01 cont_gat 0.01
        m1_space 0.01 via 0.01 via1_enc 0.01 via1_endcap 0.01
        nw_enc_pact 0.01 nw_space_nact 0.01 nw_enc_ntie 0.01 nw_space_ptie 0.20
        psd_width 0.01 psd_space 0.01 psd_enc_ptie 0.01 psd_space_ntie 0.01 psd_space_cont 0.01 psd_enc_pgate -0.01
        lu_ntie -1.0 lu_ptie -1.0
    }
}
foreach {rule step} $::wsd::rtt::steps {
    test row-template-follows-$rule "rule $rule changed by $step: the template's values follow it" -body {
        set R [::wsd::rtt::rules]
        set T [::wsd::rtt::techT]
        set old [::wsd::rtt::values [::wsd::rtt::expect $R $T]]
        set v [expr {[dict get $R $rule] + $step}]
        dict set R $rule $v
        set new [::wsd::rtt::values [::wsd::rtt::expect $R $T]]
        set got [::wsd::rtt::template [list $rule $v]]
        set moved [::wsd::rtt::differ $new $old]
        list [expr {[llength $moved] > 0}] [lmap n [::wsd::rtt::differ $got $new] { list $n template [dict get $got $n] recomputed [dict get $new $n] }]
    } -result {1 {}}
}

test row-template-follows-tech-lef "Metal1 pitch 0.43 and Metal2 pitch 0.50 in the tech LEF figures: the template's row and site follow" -body {
    set R [::wsd::rtt::rules]
    set T {m1_pitch 0.43 m2_pitch 0.50}
    set new [::wsd::rtt::values [::wsd::rtt::expect $R $T]]
    set got [::wsd::rtt::template {} $T]
    list [::wsd::rtt::differ $got $new] [dict get $got height] [dict get $got site_width]
} -result {{} 3.44 0.5}

test row-template-expectation-catches-hard-coding "a template value hard-coded to today's figure fails the recomputation once its rule changes" -body {
    # The check itself: today's rail_width against the recomputation with
    # M1.b 0.20 differs, so a hard-coded 0.27 cannot pass the test above.
    set R [::wsd::rtt::rules]
    dict set R m1_space 0.20
    set new [::wsd::rtt::values [::wsd::rtt::expect $R [::wsd::rtt::techT]]]
    ::wsd::rtt::differ [dict create rail_width [::wsd::row::value rail_width]] $new
} -result rail_width

test row-template-limits "the row height and site width are config/limits.tcl's (§3: 3.36 um, 0.48 um)" -body {
    list [expr {[::wsd::row::value height] == [dict get $::wsd::limits row_height_um]}] \
        [expr {[::wsd::row::value site_width] == [dict get $::wsd::limits row_site_width_um]}] \
        [dict get $::wsd::limits row_height_um] [dict get $::wsd::limits row_site_width_um]
} -result {1 1 3.36 0.48}

test row-template-names-of-spec "the template's SITE and tie cell carry the specification's names (§3: SITE wsd_site, wsd_tap)" -body {
    list $::wsd::row::site_name $::wsd::row::tap_cell
} -result {wsd_site wsd_tap}

test row-template-end-cell "the template names the cell that ends every row (§3, version 3), the tap that the abutment array's rows start and end with (make row-abut passes tap_cell)" -body {
    list $::wsd::row::end_cell [expr {$::wsd::row::end_cell eq $::wsd::row::tap_cell}]
} -result {wsd_tap 1}

test row-template-site-lef "lib/wsd_site.lef equals what flow/row/write_site_lef.tcl writes from the template" -body {
    set written [exec tclsh [file join $::wsd::root flow row write_site_lef.tcl]]
    set f [open [file join $::wsd::root lib wsd_site.lef] r]; set committed [read $f]; close $f
    expr {$written eq [string trimright $committed \n] ? "equal" : "differ"}
} -result equal

test row-template-site-openroad "OpenROAD reads lib/wsd_site.lef after the kit's tech LEF with no warning; the SITE is the template's" -body {
    if {[auto_execok openroad] eq ""} { error "openroad not found on PATH" }
    set dir [file join $::wsd::root build tests row_template]
    file mkdir $dir
    set script [file join $dir read_site.tcl]
    set f [open $script w]
    puts $f [list read_lef $::wsd::rtt::tech_lef]
    puts $f [list read_lef [file join $::wsd::root lib wsd_site.lef]]
    puts $f {foreach lib [[ord::get_db] getLibs] { foreach s [$lib getSites] { puts "SITE [$s getName] [$s getWidth] [$s getHeight] [$s getClass] [$lib getDbUnitsPerMicron]" } }}
    close $f
    set out [exec timeout 120 openroad -no_init -exit $script 2>@1]
    set sites [regexp -all -inline -line {^SITE .*$} $out]
    set want [format "SITE wsd_site %d %d CORE 1000" [::wsd::rtt::nm [::wsd::row::value site_width]] [::wsd::rtt::nm [::wsd::row::value height]]]
    list [regexp {\[(WARNING|ERROR)} $out] [expr {$sites eq [list $want] ? "as the template" : $sites}]
} -result {0 {as the template}}

if {![info exists ::wsd::in_runner]} {cleanupTests}
