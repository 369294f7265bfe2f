# The §9 fault list on every row cell (whetstone-div specification), for
# tests/row_faults.test: which cases each cell gets, the generated Makefile
# that builds the clean views once and runs every case in parallel, and the
# runner of one case (damage a copy, run its gates, write the verdicts).
# Every fault is applied to a copy in build/tests/row_faults/, never to the
# product. Sourced by the test; also run by the generated Makefile:
#   tclsh tests/lib/row_faults.tcl build OUT CELL      the clean views of CELL
#   tclsh tests/lib/row_faults.tcl variant OUT PATCH CELL
#                                                      a patched copy, CELL built in it
#   tclsh tests/lib/row_faults.tcl run OUT CELL CASE   one case: OUT/CELL/CASE/verdict.tcl
# A job always writes its result file; make's own status is not the verdict.

namespace eval ::wsd {}
if {![info exists ::wsd::root]} {
    set ::wsd::root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $::wsd::root tests lib sandbox.tcl]
source [file join $::wsd::root tests lib faults.tcl]
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config row_template.tcl]

namespace eval ::wsd::rowfaults {
    variable damage [file join $::wsd::root tests lib row_fault_gds.py]
    # The §9 patch that swaps D and clock on the divider (spec-named cell).
    variable tspc_cell wsd_tspc_div2
    variable tspc_patch [file join $::wsd::root tests cases faults tspc_d_clk_swapped.patch]
    # Limits of the faults (toolchain facts: the kit's netgen setup allows 1 %).
    variable w_past 1.0125
    variable w_inside 1.005
    variable m1_gap 0.175
    variable m1_rule 0.18
    variable lef_shift 0.5
    variable rail_gap 0.2
}

# The bench's typ corner: the row corner (config/limits.tcl row_sim_corners)
# whose name starts with typ.
proc ::wsd::rowfaults::bench_corner {} {
    if {![info exists ::wsd::limits]} { source [file join $::wsd::root config limits.tcl] }
    foreach c [dict get $::wsd::limits row_sim_corners] { if {[string match typ* $c]} { return $c } }
    error "config/limits.tcl row_sim_corners has no typ corner"
}

proc ::wsd::rowfaults::python {} {
    expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}
}

# Every row cell the descriptions state, sorted.
proc ::wsd::rowfaults::cells {} {
    lsort [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]]
}

# The frame's tap, as the Makefile takes it (TAP_CELL: the row template's
# tap_cell): checked on its own GDS.
proc ::wsd::rowfaults::tap {} {
    if {[info exists ::wsd::row::tap_cell]} { return $::wsd::row::tap_cell }
    if {![regexp -line {^TAP_CELL\s*:=\s*(\w+)\s*$} [::wsd::faults::slurp [file join $::wsd::root Makefile]] -> t]} {
        error "neither the row template (tap_cell) nor the Makefile (TAP_CELL) names the tap"
    }
    return $t
}

proc ::wsd::rowfaults::devices {cell} {
    llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]]
}
proc ::wsd::rowfaults::inputs {cell}  { ::wsd::cell::ports_of_direction $cell input }
proc ::wsd::rowfaults::outputs {cell} { ::wsd::cell::ports_of_direction $cell output }
proc ::wsd::rowfaults::port_of {cell use} {
    set p [lindex [::wsd::cell::ports_of_use $cell $use] 0]
    if {$p eq ""} { error "$cell has no port of use $use" }
    return $p
}

# The cases of CELL, in order; each a case name. The fixed rule per cell:
#   no device (tap, fill)  physical_clean gatpoly rail_gap, the tap also
#                          tie_contacts (faults 2, 3, 5, 6 do not apply)
#   a device               clean (both LVS; the bench too when "cut" runs)
#                          contact (2), cut (3, cells with an input and an
#                          output), swap_inputs (3, two inputs or more),
#                          w_past (5), ports (6)
#   every cell             lef_pin, lef_clean (4); fault 1 runs for all
#                          cells together (case m1_gap of the cell "all")
proc ::wsd::rowfaults::cases {cell} {
    set out {}
    if {[devices $cell] == 0} {
        lappend out physical_clean gatpoly rail_gap
        if {$cell eq [tap]} { lappend out tie_contacts }
    } else {
        lappend out clean contact
        if {[llength [inputs $cell]] && [llength [outputs $cell]]} { lappend out cut }
        if {[llength [inputs $cell]] >= 2} { lappend out swap_inputs }
        lappend out w_past ports
    }
    lappend out lef_pin lef_clean
    return $out
}

# The cell of the once-only controls (W inside the tolerance, the DRC
# control at the rule): the first cell with a device.
proc ::wsd::rowfaults::control_cell {} {
    foreach c [cells] { if {[devices $c] > 0} { return $c } }
    return ""
}

# ---- views of the clean build (SRC: a copy of the project)

proc ::wsd::rowfaults::views {src cell} {
    set b [file join $src build $cell default]
    dict create \
        gds [file join $b layout $cell.gds] \
        frame [file join $b frame ${cell}_frame.gds] \
        frame_cdl [file join $b frame ${cell}_frame.cdl] \
        cdl [file join $b schematic $cell.cdl] \
        lvs [file join $b extract ${cell}_lvs.spice] \
        pex [file join $b extract ${cell}_pex.spice]
}

# What the fault-1 copy and DRC read: the tap alone, every other cell in its frame.
proc ::wsd::rowfaults::check_gds {src cell} {
    set v [views $src $cell]
    if {$cell eq [tap]} { return [list [dict get $v gds] $cell] }
    return [list [dict get $v frame] ${cell}_frame]
}

# Make targets of the clean build of CELL in SRC.
proc ::wsd::rowfaults::build_targets {src cell} {
    set v [views $src $cell]
    if {$cell eq [tap]} { return layout }
    if {[devices $cell] == 0} { return frame }
    return [list frame schematic [dict get $v lvs] [dict get $v pex]]
}

# ---- gates: the project's scripts on the copies. Returns {rc output};
# rc 99: the script did not exit normally (killed, not started).
proc ::wsd::rowfaults::gate {name args} {
    set flow [file join $::wsd::root flow]
    switch -- $name {
        drc      { set cmd [list bash [file join $flow drc drc.sh] {*}$args] }
        klayout  { set cmd [list bash [file join $flow lvs klayout_lvs.sh] {*}$args] }
        netgen   { set cmd [list bash [file join $flow lvs netgen_lvs.sh] {*}$args] }
        lef      { set cmd [list [python] [file join $flow lef lef_on_layout.py] {*}$args] }
        physical { set cmd [list [python] [file join $flow row check_physical.py] {*}$args] }
        bench    { set cmd [list tclsh [file join $flow sim row_bench.tcl] {*}$args] }
        default  { error "unknown gate $name" }
    }
    set rc [catch {exec {*}$cmd 2>@1} out]
    if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}] }
    return [list $rc $out]
}

# The verdict of a gate run, as tests/faults.test reads one: "PASS" (exit 0
# and the gate's PASS line), "FAIL: <reason>" (non-zero exit and the gate's
# first FAIL line), else "NO VERDICT (exit N): <last line>". The physical
# check gives its verdict line ("physical: CELL: FAIL: N of M items failed
# (...)"); a row bench FAIL counts only when one of its checks failed (it
# wrote results.tcl with verdict fail), not when it stopped on an error.
namespace eval ::wsd::rowfaults {
    variable prefix {drc {DRC gate} klayout {KLayout LVS gate} netgen {netgen LVS gate} lef LEF-on-layout}
}
proc ::wsd::rowfaults::verdict {name result {cell ""}} {
    variable prefix
    lassign $result rc out
    set lines [split $out \n]
    switch -- $name {
        physical {
            set pass "physical: $cell: PASS*"
            set failre "^physical: [string map {. \\.} $cell]: FAIL: (.*)$"
        }
        bench {
            set pass "row_bench: PASS: *"
            set failre {^row_bench: FAIL: (.*)$}
        }
        default {
            set p [dict get $prefix $name]
            set pass "$p PASS*"
            set failre "^[string map {. \\. - \\-} $p] FAIL: (.*)$"
        }
    }
    if {$rc == 0} {
        foreach line $lines { if {[string match $pass $line]} { return PASS } }
    } elseif {$rc != 99} {
        foreach line $lines { if {[regexp $failre $line -> why]} { return "FAIL: $why" } }
    }
    return "NO VERDICT (exit $rc): [lindex [split [string trim $out] \n] end]"
}

# ---- one case

# The result of a case, kept in DIR/verdict.tcl: a dict of what (the
# damage), gates (gate -> verdict) and extra items (drc: items per cell).
proc ::wsd::rowfaults::result_file {out cell case} { file join $out $cell $case verdict.tcl }

# Magic's extraction of a (damaged) frame GDS in DIR/extract_MODE, as
# flow/magic/extract_gds.tcl does it for the Makefile. Returns the netlist.
proc ::wsd::rowfaults::extract {dir gds top cell mode} {
    set d [file join $dir extract_$mode]
    file delete -force $d
    file mkdir $d
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set old [pwd]
    cd $d
    set env [list WSD_GDS=$gds WSD_TOP=$top WSD_PORTS=[join [::wsd::cell::ports $cell]] WSD_EXTRACT=$mode]
    set err [catch {exec env {*}$env magic -dnull -noconsole -rcfile $rc \
        [file join $::wsd::root flow magic extract_gds.tcl] > extract.log 2>@1} msg]
    cd $old
    set net [file join $d ${top}_$mode.spice]
    if {![file exists $net] || [file size $net] == 0} {
        error "Magic wrote no $net (see [file join $d extract.log])"
    }
    return $net
}

# Damage with row_fault_gds.py; returns its report line.
proc ::wsd::rowfaults::damage {fault in out top args} {
    variable damage
    if {[catch {exec [python] $damage $fault $in $out $top {*}$args 2>@1} msg]} {
        error "damage $fault: $msg"
    }
    return $msg
}

# A damaged schematic: TRANSFORM (a faults.tcl command prefix) on a copy of
# CELL's CDL, then the frame's CDL rebuilt from it (flow/row/frame_cdl.tcl).
proc ::wsd::rowfaults::damaged_cdl {dir src cell transform} {
    set v [views $src $cell]
    lassign [{*}[linsert $transform 1 [::wsd::faults::slurp [dict get $v cdl]]]] text was is
    set cdl [::wsd::faults::spit [file join $dir $cell.cdl] $text]
    set frame [file join $dir ${cell}_frame.cdl]
    if {[catch {exec tclsh [file join $::wsd::root flow row frame_cdl.tcl] $cell $cdl > $frame 2>@1} msg]} {
        error "frame_cdl.tcl on the damaged schematic: $msg"
    }
    return [list $frame "schematic line \"$was\" -> \"$is\""]
}

# Run gate NAME in DIR/NAME (a fresh folder for the tools' files), log its
# output in DIR/NAME.log; returns the verdict.
proc ::wsd::rowfaults::run_gate {dir name args} {
    set cell ""
    if {$name eq "physical"} { set cell [lindex $args 1] }
    set gdir [file join $dir $name]
    file delete -force $gdir
    file mkdir $gdir
    set rundir_gates {drc klayout netgen}
    if {$name in $rundir_gates} { lappend args $gdir }
    if {$name eq "bench"} { lappend args --rundir $gdir }
    set res [gate $name {*}$args]
    ::wsd::faults::spit [file join $dir $name.log] [lindex $res 1]\n
    set v [verdict $name $res $cell]
    if {$name eq "bench" && [string match FAIL:* $v]} {
        set r [file join $gdir results.tcl]
        set checked [expr {[file exists $r] && ![catch {dict get [::wsd::faults::slurp $r] verdict} rv] && $rv eq "fail"}]
        if {!$checked} { return "NO VERDICT (no check of the bench failed; it stopped): [string range $v 6 end]" }
    }
    return $v
}

# Both LVS gates on a (damaged) frame GDS against CDL: KLayout on the GDS,
# netgen on Magic's extraction of it. Returns {klayout V netgen V}.
proc ::wsd::rowfaults::both_lvs {dir cell gds cdl {ext ""}} {
    set top ${cell}_frame
    set g [dict create klayout [run_gate $dir klayout $gds $cdl $top]]
    if {$ext eq ""} {
        if {[catch {extract $dir $gds $top $cell lvs} ext]} {
            dict set g netgen "NO VERDICT: $ext"
            return $g
        }
    }
    dict set g netgen [run_gate $dir netgen $ext $cdl $top]
    return $g
}

proc ::wsd::rowfaults::bench {dir cell pex} {
    run_gate $dir bench --cell $cell --netlist $pex --subckt ${cell}_frame --corner [bench_corner]
}

# The clean build of CELL must have ended well (its job's status file).
proc ::wsd::rowfaults::require_built {out cell {variant ""}} {
    set f [file join $out built [expr {$variant eq "" ? $cell : "$variant.$cell"}]]
    if {![file exists $f]} { error "the build of $cell did not run ($f missing)" }
    lassign [::wsd::faults::slurp $f] rc msg
    if {$rc != 0} { error "the build of $cell failed: $msg" }
}

# One case of CELL (not fault 1: run_m1_gap); returns {what gates extra}.
proc ::wsd::rowfaults::run_case {out cell case} {
    variable w_past
    variable w_inside
    variable lef_shift
    variable rail_gap
    set src [file join $out src]
    set dir [file join $out $cell $case]
    set v [views $src $cell]
    set what ""
    set g [dict create]
    set extra [dict create]
    if {$case ne "d_clk_swapped"} { require_built $out $cell }
    set frame [dict get $v frame]
    set top ${cell}_frame
    set fcdl [dict get $v frame_cdl]
    switch -- $case {
        clean {
            set g [both_lvs $dir $cell $frame $fcdl [dict get $v lvs]]
            if {"cut" in [cases $cell]} { dict set g bench [bench $dir $cell [dict get $v pex]] }
        }
        contact {
            set gds [file join $dir $top.gds]
            set in [lindex [inputs $cell] 0]
            if {$in ne ""} {
                set what [damage gate_contact $frame $gds $top $in]
            } else {
                set what [damage first_gate $frame $gds $top]
            }
            set g [both_lvs $dir $cell $gds $fcdl]
        }
        cut {
            set gds [file join $dir $top.gds]
            set what [damage drain_cut $frame $gds $top [::wsd::row::value nmos_top] [::wsd::row::value pmos_bottom]]
            set g [both_lvs $dir $cell $gds $fcdl]
            if {[catch {extract $dir $gds $top $cell pex} pex]} {
                dict set g bench "NO VERDICT: $pex"
            } else {
                dict set g bench [bench $dir $cell $pex]
            }
        }
        swap_inputs {
            set gds [file join $dir $top.gds]
            set what [damage swap_labels $frame $gds $top {*}[lrange [inputs $cell] 0 1]]
            set g [both_lvs $dir $cell $gds $fcdl]
        }
        w_past - w_inside {
            set f [expr {$case eq "w_past" ? $w_past : $w_inside}]
            lassign [damaged_cdl $dir $src $cell [list ::wsd::faults::cdl_scale mos W $f]] cdl what
            if {$case eq "w_past"} {
                set g [both_lvs $dir $cell $frame $cdl [dict get $v lvs]]
            } else {
                dict set g netgen [run_gate $dir netgen [dict get $v lvs] $cdl $top]
            }
        }
        ports {
            set in [lindex [inputs $cell] 0]
            set outp [lindex [outputs $cell] 0]
            set sig [::wsd::cell::ports_of_use $cell signal]
            if {$in ne "" && $outp ne ""} {
                set pair [list $in $outp]
            } elseif {[llength $sig]} {
                set pair [list [lindex $sig 0] [port_of $cell ground]]
            } else {
                set pair [list [port_of $cell power] [port_of $cell ground]]
            }
            lassign [damaged_cdl $dir $src $cell [list ::wsd::faults::cdl_swap_ports $cell {*}$pair]] cdl what
            set g [both_lvs $dir $cell $frame $cdl [dict get $v lvs]]
        }
        lef_pin - lef_clean {
            set committed [file join $::wsd::root cells $cell $cell.lef]
            if {![file exists $committed]} { error "$cell has no committed LEF $committed" }
            set text [::wsd::faults::slurp $committed]
            if {$case eq "lef_pin"} {
                set sig [::wsd::cell::ports_of_use $cell signal]
                if {[llength $sig]} {
                    set pin [lindex $sig 0]
                    lassign [::wsd::faults::lef_move_rect_xy $text $cell $pin $lef_shift 0] text was is
                } else {
                    set pin [port_of $cell power]
                    lassign [::wsd::faults::lef_move_rect_xy $text $cell $pin 0 $lef_shift] text was is
                }
                set what "pin $pin \"$was\" -> \"$is\""
                dict set extra pin $pin
            }
            set lef [::wsd::faults::spit [file join $dir $cell.lef] $text]
            dict set g lef [run_gate $dir lef $lef [dict get $v gds] $cell]
        }
        physical_clean {
            dict set g physical [run_gate $dir physical [dict get $v gds] $cell]
        }
        gatpoly - rail_gap - tie_contacts {
            set gds [file join $dir $cell.gds]
            switch -- $case {
                gatpoly      { set what [damage add_poly [dict get $v gds] $gds $cell] }
                rail_gap     { set what [damage rail_gap [dict get $v gds] $gds $cell [port_of $cell ground] $rail_gap] }
                tie_contacts { set what [damage tie_contacts [dict get $v gds] $gds $cell [port_of $cell ground]] }
            }
            dict set g physical [run_gate $dir physical $gds $cell]
        }
        d_clk_swapped {
            variable tspc_patch
            require_built $out $cell [file rootname [file tail $tspc_patch]]
            set vv [views [file join $out src_[file rootname [file tail $tspc_patch]]] $cell]
            set g [both_lvs $dir $cell [dict get $vv frame] [dict get $vv frame_cdl] [dict get $vv lvs]]
            dict set g bench [bench $dir $cell [dict get $vv pex]]
            set what "[file tail $tspc_patch] applied to a copy of the project"
        }
        default { error "unknown case $case" }
    }
    list $what $g $extra
}

# Fault 1 for every cell in one DRC run: each cell's copy (a Metal1 box GAP
# um below its ground rail) is a cell of its own in one GDS, with one clean
# copy beside them (the multi-item case: it must have no item); a DRC report
# names the cell of each item. Writes OUT/<cell>/m1_gap/verdict.tcl for each
# cell and OUT/all/m1_gap/verdict.tcl.
proc ::wsd::rowfaults::run_m1_gap {out} {
    variable m1_gap
    set src [file join $out src]
    set dir [file join $out all m1_gap]
    file mkdir $dir
    set parts {}
    set boxes [dict create]
    set notes [dict create]
    foreach cell [cells] {
        set cdir [file join $out $cell m1_gap]
        file mkdir $cdir
        if {[catch {
            require_built $out $cell
            lassign [check_gds $src $cell] gds top
            set copy [file join $cdir $top.gds]
            set msg [damage m1_gap $gds $copy $top [port_of $cell ground] $m1_gap]
            if {![regexp {box \(([-0-9.]+), ([-0-9.]+)\)-\(([-0-9.]+), ([-0-9.]+)\)} $msg -> x0 y0 x1 y1]} {
                error "no box in: $msg"
            }
            dict set boxes $cell [list $top $x0 $y0 $x1 $y1]
            dict set notes $cell $msg
            lappend parts $copy:$top
        } err]} {
            dict set notes $cell "NO VERDICT: $err"
        }
    }
    set clean ""
    set c [control_cell]
    if {$c ne "" && ![catch {require_built $out $c}]} {
        lassign [check_gds $src $c] gds top
        set clean ${top}_clean
        lappend parts $gds:$top:$clean
    }
    set drc "NO VERDICT: nothing to check"
    set items {}
    if {[llength $parts]} {
        set gds [file join $dir row_faults_m1_gap.gds]
        if {[catch {exec [python] [set ::wsd::rowfaults::damage] stack $gds row_faults_m1_gap {*}$parts 2>@1} msg]} {
            set drc "NO VERDICT: $msg"
        } else {
            set drc [run_gate $dir drc $gds row_faults_m1_gap]
            set items [drc_items [file join $dir drc]]
        }
    }
    ::wsd::faults::spit [file join $dir verdict.tcl] [list what "[llength $parts] cells in one GDS; clean copy $clean" \
        gates [dict create drc $drc] extra [dict create items $items clean $clean]]\n
    foreach cell [cells] {
        set extra [dict create]
        if {[dict exists $boxes $cell]} {
            lassign [dict get $boxes $cell] top x0 y0 x1 y1
            dict set extra box [list $x0 $y0 $x1 $y1]
            dict set extra items [lmap it $items { if {[lindex $it 1] ne $top} continue; set it }]
        }
        set g [dict create drc [expr {[string match "NO VERDICT*" [dict get $notes $cell]] ? [dict get $notes $cell] : $drc}]]
        ::wsd::faults::spit [result_file $out $cell m1_gap] [list what [dict get $notes $cell] gates $g extra $extra]\n
    }
}

# The items of a DRC run folder's merged report: {category cell edge-pair-text}.
proc ::wsd::rowfaults::drc_items {dir} {
    set f [lindex [glob -nocomplain -directory $dir *_full.lyrdb] 0]
    if {$f eq ""} { return {} }
    set text [::wsd::faults::slurp $f]
    set i [string first <items> $text]
    set out {}
    foreach {- cat cell body} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>\s*<cell>([^<]*)</cell>(.*?)</item>} [string range $text $i end]] {
        set vals [regexp -all -inline {<value>[^<]*</value>} $body]
        lappend out [list $cat $cell [string map {<value> "" </value> ""} [join $vals " "]]]
    }
    return $out
}

# Does every edge pair of ITEMS have one edge on the top edge of BOX (um)?
proc ::wsd::rowfaults::items_at_box {items box} {
    lassign $box x0 y0 x1 y1
    if {![llength $items]} { return 0 }
    foreach it $items {
        set hit 0
        foreach {- ax ay bx by} [regexp -all -inline {\(([-0-9.]+),([-0-9.]+);([-0-9.]+),([-0-9.]+)\)} [lindex $it 2]] {
            if {abs($ay - $y1) < 1e-4 && abs($by - $y1) < 1e-4 && min($ax, $bx) >= $x0 - 1e-4 && max($ax, $bx) <= $x1 + 1e-4} {
                set hit 1
            }
        }
        if {!$hit} { return 0 }
    }
    return 1
}

# The DRC control: the control cell's copy with the box at exactly the rule.
proc ::wsd::rowfaults::run_m1_control {out} {
    variable m1_rule
    set src [file join $out src]
    set cell [control_cell]
    if {$cell eq ""} { error "no row cell with a device for the control" }
    require_built $out $cell
    set dir [file join $out all m1_gap_control]
    lassign [check_gds $src $cell] gds top
    set copy [file join $dir $top.gds]
    file mkdir $dir
    set what [damage m1_gap $gds $copy $top [port_of $cell ground] $m1_rule]
    list $what [dict create drc [run_gate $dir drc $copy $top]] [dict create cell $cell]
}

# ---- the jobs (entry points of the generated Makefile)

proc ::wsd::rowfaults::job_build {out cell} {
    set src [file join $out src]
    set f [file join $out built $cell]
    lassign [::wsd::sandbox::make $src {*}[build_targets $src $cell] CELL=$cell] rc msg
    ::wsd::faults::spit $f [list $rc [join [lrange [split $msg \n] end-8 end] \n]]\n
}

# A copy of the project with PATCH applied, CELL built in it.
proc ::wsd::rowfaults::job_variant {out patch cell} {
    set name [file rootname [file tail $patch]]
    set f [file join $out built $name.$cell]
    set rc [catch {
        if {![file exists $patch]} { error "planted fault $patch does not exist" }
        if {$cell ni [cells]} { error "the patch's cell $cell has no description" }
        set dir [::wsd::sandbox::copy_built row_faults/src_$name]
        ::wsd::sandbox::patch $dir $patch
        set v [views $dir $cell]
        lassign [::wsd::sandbox::make $dir frame schematic [dict get $v lvs] [dict get $v pex] CELL=$cell] mrc msg
        if {$mrc} { error "make in the patched copy exited $mrc: [join [lrange [split $msg \n] end-8 end] \n]" }
    } msg]
    ::wsd::faults::spit $f [list $rc $msg]\n
}

proc ::wsd::rowfaults::job_run {out cell case} {
    set file [result_file $out $cell $case]
    file mkdir [file dirname $file]
    if {[catch {
        switch -- $case {
            m1_gap_control { run_m1_control $out }
            default { run_case $out $cell $case }
        }
    } res]} {
        set res [list "" [dict create error "NO VERDICT: $res"] {}]
    }
    lassign $res what g extra
    ::wsd::faults::spit $file [list what $what gates $g extra $extra]\n
}

# ---- the generated Makefile and its run

# Writes OUT/Makefile: one job per clean build (the tap's first: the other
# frames read its GDS), one per case, the fault-1 DRC run over all cells.
proc ::wsd::rowfaults::makefile {out} {
    variable tspc_cell
    variable tspc_patch
    set self [file join $::wsd::root tests lib row_faults.tcl]
    set tap [tap]
    set all {}
    set rules {}
    set builds {}
    foreach cell [cells] {
        set b [file join $out built $cell]
        lappend builds $b
        set dep [expr {$cell eq $tap ? "" : [file join $out built $tap]}]
        append rules "$b: $dep\n\t@tclsh $self build $out $cell\n"
        foreach case [cases $cell] {
            set t [result_file $out $cell $case]
            lappend all $t
            append rules "$t: $b\n\t@tclsh $self run $out $cell $case > [file join $out $cell $case.job.log] 2>&1 || true\n"
        }
    }
    # fault 1 for all cells (one DRC run) and its control at the rule
    set m1 [result_file $out all m1_gap]
    lappend all $m1
    append rules "$m1: [join $builds]\n\t@tclsh $self m1_gap $out > [file join $out all m1_gap.job.log] 2>&1 || true\n"
    set ctl [result_file $out all m1_gap_control]
    lappend all $ctl
    append rules "$ctl: [join $builds]\n\t@tclsh $self run $out all m1_gap_control > [file join $out all m1_gap_control.job.log] 2>&1 || true\n"
    # the control of fault 5 (W inside the tolerance), once
    set c [control_cell]
    if {$c ne ""} {
        set t [result_file $out $c w_inside]
        lappend all $t
        append rules "$t: [file join $out built $c]\n\t@tclsh $self run $out $c w_inside > [file join $out $c w_inside.job.log] 2>&1 || true\n"
    }
    # D and clock swapped on the divider: its patch, in a copy of its own
    set vb [file join $out built [file rootname [file tail $tspc_patch]].$tspc_cell]
    set t [result_file $out $tspc_cell d_clk_swapped]
    lappend all $t
    append rules "$vb: [file join $out built $tap]\n\t@tclsh $self variant $out $tspc_patch $tspc_cell\n"
    append rules "$t: $vb\n\t@tclsh $self run $out $tspc_cell d_clk_swapped > [file join $out $tspc_cell d_clk_swapped.job.log] 2>&1 || true\n"
    # the longest jobs (the DRC runs, the patched copy) first: no lone tail
    set long [list $m1 $ctl $t]
    set all [concat $long [lmap x $all { if {$x in $long} continue; set x }]]
    set text "# Generated by tests/lib/row_faults.tcl: the row-cell fault cases (tests/row_faults.test).\n"
    append text ".PHONY: all\nall: [join $all]\n\n$rules"
    foreach cell [concat [cells] all $tspc_cell] { file mkdir [file join $out $cell] }
    file mkdir [file join $out built]
    ::wsd::faults::spit [file join $out Makefile] $text
}

# A fresh OUT (build/tests/row_faults: the sandbox's place) with a copy of
# the project in OUT/src, the Makefile written
# and run (make -k -j<cores>). Returns make's exit status and last lines.
proc ::wsd::rowfaults::run_all {out} {
    file delete -force $out
    ::wsd::sandbox::copy_built [file join row_faults src]
    makefile $out
    set jobs [exec nproc]
    set rc [catch {exec make -k -j$jobs -C $out --no-print-directory -f [file join $out Makefile] all 2>@1} msg]
    return [list $rc $msg]
}

# The stored result of a case: {what gates extra}; a missing file is a
# case that did not run.
proc ::wsd::rowfaults::result {out cell case} {
    set f [result_file $out $cell $case]
    if {![file exists $f]} { return [list what "" gates [dict create error "NO VERDICT: $f was not written"] extra {}] }
    return [string trim [::wsd::faults::slurp $f]]
}
proc ::wsd::rowfaults::gate_verdict {out cell case gate} {
    set r [result $out $cell $case]
    set g [dict get $r gates]
    if {[dict exists $g $gate]} { return [dict get $g $gate] }
    if {[dict exists $g error]} { return [dict get $g error] }
    return "NO VERDICT: gate $gate did not run in $cell $case"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PYTHON_EXE)]} { set ::env(PYTHON_EXE) python3 }
    set args $argv
    switch -- [lindex $args 0] {
        build   { ::wsd::rowfaults::job_build {*}[lrange $args 1 end] }
        variant { ::wsd::rowfaults::job_variant {*}[lrange $args 1 end] }
        run     { ::wsd::rowfaults::job_run {*}[lrange $args 1 end] }
        m1_gap  { ::wsd::rowfaults::run_m1_gap {*}[lrange $args 1 end] }
        default { puts stderr "usage: tclsh row_faults.tcl build|variant|run|m1_gap OUT ..."; exit 2 }
    }
}
