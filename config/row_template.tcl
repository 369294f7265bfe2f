# The dense row template of the whetstone-div specification, §3: every row
# rule of the row cells, each derived from the kit's rule values in
# flow/magic/rules.tcl ("SG13G2 Layout Rules, Rev. 0.4", section and rule
# name there) and from the kit's tech LEF (sg13g2_tech.lef, LAYER and
# statement named). Every row-cell generator (flow/magic/row.tcl), check
# and the SITE LEF (lib/wsd_site.lef, flow/row/write_site_lef.tcl) read it;
# tests/row_template.test recomputes each value from the rules it cites.
#
# Coordinates are in um in a cell's own frame: x = 0 at its left edge,
# y = 0 on the VSS rail's centre line, y = height on the VDD rail's. The
# NMOS half is at the bottom, the PMOS half (in NWell) at the top; a row
# above is flipped and shares the rail.
#
#   ::wsd::row::value NAME        a value
#   ::wsd::row::why NAME          its derivation, rules named
#   ::wsd::row::names             every name, in the order derived
#   ::wsd::row::m1_tracks         y of the signal tracks (the rails are 0 and height)
#   ::wsd::row::m2_tracks WIDTH   x of the Metal2 tracks over a cell of WIDTH
#   $::wsd::row::tap_cell         the row's tie cell
#   $::wsd::row::end_cell         the cell that ends every row
#   $::wsd::row::site_name        the SITE's name
# Needs nothing but Tcl 8.6 (sourced by tclsh and by Magic).

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] ..]]
}
if {![namespace exists ::wsd::rule]} {
    source [file join $::wsd::root flow magic rules.tcl]
}

namespace eval ::wsd::row {
    variable values [dict create]
    variable why [dict create]
    # The row's tie cell: every other row cell is tapless, checked between
    # two of these and placed at most tap_pitch_max apart (§3).
    variable tap_cell wsd_tap
    # The cell that ends every row (§3, version 3: "the tap may serve"): the
    # tap, whose NWell and pSD band stop at its edges as this template draws
    # them. Every tapless cell is checked between two of them (its frame),
    # and the abutment array (make row-abut) starts and ends each row with
    # one, so the kit's DRC sees a cell next to a row end.
    variable end_cell wsd_tap
    # The SITE's name (§3), in every row cell's LEF and lib/wsd_site.lef.
    variable site_name wsd_site
    # From the kit's tech LEF (tests/row_template.test compares them with it).
    variable techlef {
        m1_pitch   {0.42 "LAYER Metal1 PITCH (horizontal)"}
        m2_pitch   {0.48 "LAYER Metal2 PITCH (vertical)"}
    }
}

proc ::wsd::row::grid_up {v} {
    set g $::wsd::rule::grid
    return [format %.3f [expr {ceil($v / $g - 1e-6) * $g}]]
}
proc ::wsd::row::grid_down {v} {
    set g $::wsd::rule::grid
    return [format %.3f [expr {floor($v / $g + 1e-6) * $g}]]
}

# Derive NAME = VALUE with the derivation TEXT (rules named in it).
proc ::wsd::row::set_value {name value text} {
    variable values
    variable why
    if {[dict exists $values $name]} { error "row template: $name derived twice" }
    dict set values $name [format %.4g $value]
    dict set why $name $text
}
proc ::wsd::row::value {name} {
    variable values
    if {![dict exists $values $name]} { error "row template: no value '$name' (known: [dict keys $values])" }
    return [dict get $values $name]
}
proc ::wsd::row::why {name} { variable why; return [dict get $why $name] }
proc ::wsd::row::names {} { variable values; return [dict keys $values] }
# A template condition that must hold; a rule change that breaks it stops
# every reader with the reason.
proc ::wsd::row::require {cond text} {
    if {![uplevel 1 [list expr $cond]]} { error "row template: $text does not hold" }
}

proc ::wsd::row::derive {} {
    variable values
    variable why
    set values [dict create]
    set why [dict create]
    namespace upvar ::wsd::rule \
        grid grid act_space act_space gat_width gat_width gat_space gat_space gat_endcap gat_endcap gat_act_space gat_act_space \
        cont cont act_enc_cont act_enc_cont gat_enc_cont gat_enc_cont pcont_act pcont_act cont_gat cont_gat \
        m1_width m1_width m1_space m1_space m1_wide m1_wide via via1 via1_enc via1_enc via1_endcap via1_endcap \
        nw_enc_pact nw_enc_pact nw_space_nact nw_space_nact nw_enc_ntie nw_enc_ntie nw_space_ptie nw_space_ptie \
        psd_width psd_width psd_space psd_space psd_space_ntie psd_space_ntie psd_space_cont psd_space_cont psd_enc_ptie psd_enc_ptie psd_enc_pgate psd_enc_pgate psd_space_ngate psd_space_ngate \
        lu_ntie lu_ntie lu_ptie lu_ptie
    variable techlef
    set m1_pitch [lindex [dict get $techlef m1_pitch] 0]
    set m2_pitch [lindex [dict get $techlef m2_pitch] 0]

    # ---- the row and its site
    set_value tracks 8 "8 Metal1 tracks per row (whetstone-div specification, §3)"
    set_value track_pitch $m1_pitch "tech LEF [lindex [dict get $techlef m1_pitch] 1]"
    set_value height [expr {[value tracks] * [value track_pitch]}] "tracks x track_pitch"
    set_value site_width $m2_pitch "tech LEF [lindex [dict get $techlef m2_pitch] 1]: one Metal2 track per site"
    # The tech LEF's Via1 (Via1_XX): its Metal1 is V1.a + 2 V1.c1 by V1.a + 2 V1.c.
    set_value via1_landing_w [expr {$via1 + 2*$via1_endcap}] "V1.a + 2 x V1.c1 (§5.19): Metal1 of a Via1, endcap sides"
    set_value via1_landing_h [expr {$via1 + 2*$via1_enc}] "V1.a + 2 x V1.c (§5.19): Metal1 of a Via1, other sides"
    require {[value track_pitch] >= [value via1_landing_h] + $m1_space} "track pitch >= Via1 landing + M1.b"
    # A rail as wide as leaves M1.b to a Via1 landing on the first track.
    set_value rail_width [expr {2 * ([value track_pitch] - [value via1_landing_h]/2.0 - $m1_space)}] \
        "2 x (track_pitch - via1_landing_h/2 - M1.b (§5.16)): the first track's Via1 landing clears the rail"
    require {[value rail_width] < $m1_wide} "rail narrower than M1.e's wide-line width"
    require {[value rail_width] >= $m1_width} "rail at least M1.a wide"

    # ---- what every cell keeps from its edges, so any two cells abut
    set_value edge_activ [grid_up [expr {$act_space/2.0}]] "Act.b/2 (§5.5), to the grid"
    set_value edge_poly  [grid_up [expr {$gat_space/2.0}]] "Gat.b/2 (§5.8), to the grid"
    set_value edge_m1    [grid_up [expr {$m1_space/2.0}]]  "M1.b/2 (§5.16), to the grid"
    set_value edge_psd   [grid_up [expr {$psd_space/2.0}]] "pSD.b/2 (§5.10), to the grid: a cell's pSD keeps off the rows' shared edges"

    # ---- gate-contact track and the NMOS / PMOS bands
    set_value gate_track 3 "Metal1 track of the gate contacts (y = 3 x track_pitch), between the NMOS and PMOS bands"
    set_value gate_y [expr {[value gate_track] * [value track_pitch]}] "gate_track x track_pitch"
    set pad [expr {$cont + 2*$gat_enc_cont}]
    set_value gate_pad $pad "Cnt.a + 2 x Cnt.d (§5.14): GatPoly pad of a gate contact"
    set_value nmos_bottom [expr {[value edge_poly] + $gat_endcap}] "edge_poly + Gat.c (§5.8): the gate end stays edge_poly off the row edge"
    set_value nmos_top [expr {[value gate_y] - max($pad/2.0 + $gat_act_space, $cont/2.0 + $pcont_act)}] \
        "gate_y - max(gate_pad/2 + Gat.d (§5.8), Cnt.a/2 + Cnt.e (§5.14))"
    set_value nwell_bottom [expr {[value nmos_top] + $nw_space_nact}] "nmos_top + NW.d (§5.1)"
    set_value nwell_top [value height] "the row edge: flipped rows share the NWell under VDD"
    set_value psd_bottom [value nwell_bottom] "nwell_bottom"
    require {[value psd_bottom] >= [value nmos_top] + $psd_space_ngate} "pSD.j (§5.10): pSD clears the NFET gates"
    set_value pmos_bottom [expr {[value nwell_bottom] + $nw_enc_pact}] "nwell_bottom + NW.c (§5.1)"
    require {[value pmos_bottom] >= [value psd_bottom] + $psd_enc_pgate} "pSD.i (§5.10): pSD encloses the PFET gates"
    require {[value pmos_bottom] >= [value gate_y] + $pad/2.0 + $gat_act_space} "Gat.d (§5.8): gate pads clear the PMOS Activ"
    set_value psd_top [expr {[value height] - [value edge_psd]}] "height - edge_psd"
    set_value pmos_top [expr {[value height] - max([value edge_psd] + $psd_enc_pgate, [value edge_poly] + $gat_endcap)}] \
        "height - max(edge_psd + pSD.i (§5.10), edge_poly + Gat.c (§5.8))"
    set_value nmos_w_max [expr {[value nmos_top] - [value nmos_bottom]}] "nmos_top - nmos_bottom: widest NMOS finger"
    set_value pmos_w_max [expr {[value pmos_top] - [value pmos_bottom]}] "pmos_top - pmos_bottom: widest PMOS finger"
    require {[value nmos_w_max] >= 0.15 && [value pmos_w_max] >= 0.15} "both bands hold a device (W >= 0.15 um)"
    set_value contacted_pitch [expr {$gat_width + 2*$cont_gat + $cont}] \
        "Gat.a + 2 x Cnt.f + Cnt.a (§5.8, §5.14): gate to gate with a contact between"

    # ---- ties (wsd_tap): a substrate tie under VSS, an NWell tie under VDD.
    # Every other row cell has the pSD band edge to edge (so a PMOS Activ
    # near its edge keeps pSD.c); the tap keeps one pSD.a-wide stub of it
    # at each edge, which joins the neighbours' bands, and its NWell tie
    # stands between the stubs.
    set_value ptie_inset [expr {[value edge_psd] + $psd_enc_ptie}] "edge_psd + pSD.c1 (§5.10): substrate tie Activ off the cell edges"
    set_value ptie_top [expr {min([value nwell_bottom] - $nw_space_ptie, [value psd_bottom] - $psd_space - $psd_enc_ptie)}] \
        "min(nwell_bottom - NW.f (§5.1), psd_bottom - pSD.b - pSD.c1 (§5.10)): the tie's pSD clears the band's stubs"
    set_value tap_psd_stub $psd_width "pSD.a (§5.10): width of the band's stubs at the tap's edges"
    set_value ntie_inset [expr {[value tap_psd_stub] + $psd_space_ntie}] "tap_psd_stub + pSD.d1 (§5.10): NWell tie Activ off the tap's edges"
    set_value ntie_cont_inset [expr {[value tap_psd_stub] + $psd_space_cont}] "tap_psd_stub + Cnt.g1 (§5.14): NWell tie contacts off the tap's edges"
    set_value ntie_bottom [expr {[value nwell_bottom] + $nw_enc_ntie}] "nwell_bottom + NW.e (§5.1)"
    set_value ntie_top [expr {[value nwell_top] - $nw_enc_ntie}] "nwell_top - NW.e (§5.1)"
    set_value tap_sites 2 "wsd_tap's width in sites (its ties and their contacts fit)"
    set_value tap_width [expr {[value tap_sites] * [value site_width]}] "tap_sites x site_width"
    # LU.a/LU.b: every MOS Activ within 20 um of a tie. Between two taps the
    # farthest point is midway between their ties: the ties may be 2 x LU apart.
    set lu [expr {min($lu_ntie, $lu_ptie)}]
    set inset [expr {max([value ptie_inset], [value ntie_inset])}]
    set pitch [expr {2*$lu + [value tap_width] - 2*$inset}]
    set_value tap_pitch_max [expr {floor($pitch / [value site_width] + 1e-9) * [value site_width]}] \
        "2 x min(LU.a, LU.b) (§7.2.2) + tap_width - 2 x max(ptie_inset, ntie_inset), down to whole sites: tap to tap, left edge to left edge"
    return
}

proc ::wsd::row::m1_tracks {} {
    set out {}
    for {set k 1} {$k < [value tracks]} {incr k} { lappend out [format %.3f [expr {$k * [value track_pitch]}]] }
    return $out
}
# Metal2 tracks run on the site centres (a flipped cell keeps them there).
proc ::wsd::row::m2_tracks {width} {
    set out {}
    set n [expr {round($width / [value site_width])}]
    for {set i 0} {$i < $n} {incr i} { lappend out [format %.3f [expr {([value site_width]) * ($i + 0.5)}]] }
    return $out
}

::wsd::row::derive
