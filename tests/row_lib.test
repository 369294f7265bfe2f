# The row library (whetstone-div specification, §3, §8.1, §8.5, §9): the
# abutment array's construction (flow/klayout/row_abut_array.py, on
# stand-in cells; its DRC runs in `make row-abut`), the area table beside
# the kit (flow/row/area_table.tcl, flow/row/kit_equivalents.tcl), the
# row-cell LEF check (flow/lef/check_row_lef.tcl) and OpenROAD's reading of
# every committed row-cell LEF. Faults are planted in copies under
# build/tests/row_lib, each target chosen by a fixed rule per cell (the
# first signal port of the description, else its ground port).
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root flow cell describe.tcl]
source [file join $::wsd::root config row_template.tcl]
source [file join $::wsd::root flow row kit_equivalents.tcl]
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::rowlib {
    variable dir [file join $::wsd::root build tests row_lib]
    file delete -force $dir
    file mkdir $dir
    variable cases [file join $::wsd::root tests cases row_lib]
    variable kitref [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    variable tech_lef [file join $kitref sg13g2_tech.lef]
    variable kit_lef [file join $kitref sg13g2_stdcell.lef]
    variable site_lef [file join $::wsd::root lib wsd_site.lef]
    # The sixteen row cells of §3.
    variable spec_cells {wsd_tap wsd_tiehi wsd_tielo wsd_fill_1 wsd_fill_2 wsd_fill_4 wsd_fill_8
        wsd_decap_4 wsd_decap_8 wsd_inv_1 wsd_inv_2 wsd_inv_4 wsd_buf_2 wsd_buf_4 wsd_and2_1 wsd_tspc_div2}

    # Run a command; {rc output}, rc 99 when it did not run to an exit.
    proc run {args} {
        set rc [catch {exec {*}$args 2>@1} out]
        if {$rc} {
            set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
        }
        list $rc $out
    }
    proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
    proc spit {path text} {
        file mkdir [file dirname $path]
        set f [open $path w]; puts -nonewline $f $text; close $f
        return $path
    }
    proc row_cells {} { lsort [concat [::wsd::cell::known row_logic] [::wsd::cell::known row_physical]] }
    proc committed {cell} { file join $::wsd::root cells $cell $cell.lef }

    # ---- the abutment array on stand-in cells
    # A stand-in GDS of cell NAME, WIDTH x HEIGHT nm (DigiBnd unless told not).
    proc gds {name w {h 3360} args} {
        variable dir; variable cases
        set out [file join $dir gds $name-$w-$h[join $args ""].gds]
        file mkdir [file dirname $out]
        exec $::env(PYTHON_EXE) [file join $cases make_cell.py] $out $name $w $h {*}$args
        return $out
    }
    proc array {tag tap args} {
        variable dir
        set out [file join $dir array_$tag.gds]
        lappend out {*}[run $::env(PYTHON_EXE) [file join $::wsd::root flow klayout row_abut_array.py] $out wsd_rows_abut $tap {*}$args]
    }
    proc rows {gds} {
        variable cases
        exec $::env(PYTHON_EXE) [file join $cases array_rows.py] $gds wsd_rows_abut
    }
    proc sites_nm {n} { expr {int(round($n * [::wsd::row::value site_width] * 1000))} }

    # ---- LEF copies with one change each
    # The span of PIN NAME's block in TEXT: {start end}.
    proc pin_span {text pin} {
        if {![regexp -indices "\\n\\s*PIN $pin\\n" $text s]} { error "no PIN $pin" }
        if {![regexp -indices -start [lindex $s 1] "\\n\\s*END $pin\\n" $text e]} { error "PIN $pin has no END" }
        list [lindex $s 0] [lindex $e 1]
    }
    # Every RECT of PIN moved by DX, DY um.
    proc move_pin {text pin dx dy} {
        lassign [pin_span $text $pin] a b
        set block [string range $text $a $b]
        set n 0
        while {[regexp -indices {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $block r]} {
            regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} [string range $block {*}$r] -> x0 y0 x1 y1
            set new [format "MOVED %.3f %.3f %.3f %.3f ;" [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            set block [string replace $block {*}$r $new]
            incr n
        }
        if {!$n} { error "PIN $pin has no RECT" }
        string replace $text $a $b [string map {MOVED RECT} $block]
    }
    # PIN's statement KEY (DIRECTION, USE) set to VALUE.
    proc set_pin {text pin key value} {
        lassign [pin_span $text $pin] a b
        set block [string range $text $a $b]
        if {![regsub "$key \[A-Z\]+ ;" $block "$key $value ;" block]} { error "PIN $pin has no $key" }
        string replace $text $a $b $block
    }
    # The macro's SIZE width changed by DW um.
    proc resize {text dw} {
        if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> w h]} { error "no SIZE" }
        regsub {SIZE [0-9.]+ BY [0-9.]+ ;} $text [format "SIZE %.3f BY %s ;" [expr {$w + $dw}] $h]
    }
    # The planted fault's target per cell: its first signal port in the
    # description's order, else its ground port.
    proc target {cell} {
        foreach p [::wsd::cell::ports $cell] {
            if {[dict get [::wsd::cell::port_info $cell $p] use] ni {power ground}} { return $p }
        }
        lindex [::wsd::cell::ports_of_use $cell ground] 0
    }
    proc check_lef {cell text {tag case}} {
        variable dir
        set f [spit [file join $dir lef $tag $cell.lef] $text]
        run tclsh [file join $::wsd::root flow lef check_row_lef.tcl] $f $cell
    }

    # ---- OpenROAD's reading: {output macros}; macros: name -> {site S pins {{name dir use} ...}}
    proc openroad_read {lefs} {
        variable dir; variable tech_lef; variable site_lef
        if {[auto_execok openroad] eq ""} { error "openroad not found on PATH" }
        set script [file join $dir openroad_[incr ::wsd::rowlib::nread].tcl]
        set lines [list [list read_lef $tech_lef] [list read_lef $site_lef]]
        foreach f $lefs { lappend lines [list read_lef $f] }
        lappend lines {
            foreach lib [[ord::get_db] getLibs] {
                foreach m [$lib getMasters] {
                    set s [$m getSite]
                    puts "MACRO [$m getName] [expr {$s eq "NULL" ? "-" : [$s getName]}]"
                    foreach t [$m getMTerms] { puts "PIN [$m getName] [$t getName] [$t getIoType] [$t getSigType]" }
                }
            }
        }
        spit $script [join $lines \n]
        lassign [run timeout 120 openroad -no_init -exit $script] rc out
        set macros [dict create]
        foreach line [split $out \n] {
            if {[regexp {^MACRO (\S+) (\S+)$} $line -> m s]} { dict set macros $m [dict create site $s pins {}] }
            if {[regexp {^PIN (\S+) (\S+) (\S+) (\S+)$} $line -> m p d u]} { dict with macros $m { lappend pins [list $p $d $u] } }
        }
        list $rc $out $macros
    }
    variable nread 0
    # What OpenROAD should read for CELL: its site and each port's direction and use.
    proc described {cell} {
        dict create site wsd_site pins [lmap p [::wsd::cell::ports $cell] {
            set i [::wsd::cell::port_info $cell $p]
            list $p [string toupper [dict get $i direction]] [string toupper [dict get $i use]]
        }]
    }
    # Differences between what OpenROAD read of CELL and the description.
    proc readback_diff {macros cell} {
        if {![dict exists $macros $cell]} { return "OpenROAD read no MACRO $cell" }
        set got [dict get $macros $cell]
        set want [described $cell]
        set out {}
        if {[dict get $got site] ne "wsd_site"} { lappend out "site [dict get $got site]" }
        set gp [lsort -index 0 [dict get $got pins]]
        set wp [lsort -index 0 [dict get $want pins]]
        if {$gp ne $wp} { lappend out "pins read $gp, described $wp" }
        return $out
    }

    # ---- the area table on small LEFs
    proc mini_lef {cell sites {extra ""} {size 1}} {
        set w [format %.3f [expr {$sites * [::wsd::row::value site_width]}]]
        set h [format %.3f [::wsd::row::value height]]
        set t "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO $cell\n  CLASS CORE ;\n  FOREIGN $cell ;\n  ORIGIN 0 0 ;\n"
        if {$size} { append t "  SIZE $w BY $h ;\n" }
        append t "  SYMMETRY X Y ;\n  SITE wsd_site ;\n$extra  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 -0.135 $w 0.135 ;\n    END\n  END VSS\nEND $cell\nEND LIBRARY\n"
    }
    proc area {tag args} {
        variable dir
        set files {}
        foreach {cell text} $args { lappend files [spit [file join $dir area $tag $cell.lef] $text] }
        run tclsh [file join $::wsd::root flow row area_table.tcl] --command "make row-area" {*}$files
    }
    # The body of a table with the date taken out (flow/sim/install_table.tcl's rule).
    proc undated {text} {
        regsub -line {^(Command: .*; table written )\d{4}-\d{2}-\d{2}( \(UTC\)\.)$} $text {\1DATE\2} out
        return $out
    }
}

# ==== the abutment array (stand-in cells: a 2-site tap, cells of 3 and 1 sites)

test row-abut-rows "every ordered pair between two taps, one row per first cell, odd rows flipped onto the shared rail, cells abutted" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3]]
    set b [::wsd::rowlib::gds xb [::wsd::rowlib::sites_nm 1]]
    lassign [::wsd::rowlib::array three wsd_tap $tap:wsd_tap $a:xa $b:xb] gds rc out
    if {$rc} { error $out }
    ::wsd::rowlib::rows $gds
} -result [join {
    {ROW 0 3360 upright wsd_tap wsd_tap wsd_tap wsd_tap wsd_tap xa wsd_tap wsd_tap xb wsd_tap}
    {ROW 3360 6720 flipped wsd_tap xa wsd_tap wsd_tap xa xa wsd_tap xa xb wsd_tap}
    {ROW 6720 10080 upright wsd_tap xb wsd_tap wsd_tap xb xa wsd_tap xb xb wsd_tap}
} \n]

test row-abut-order "the rows follow the order the cells are given in (first cell xb: its row at the bottom)" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3]]
    set b [::wsd::rowlib::gds xb [::wsd::rowlib::sites_nm 1]]
    lassign [::wsd::rowlib::array order wsd_tap $b:xb $tap:wsd_tap $a:xa] gds rc out
    if {$rc} { error $out }
    lindex [split [::wsd::rowlib::rows $gds] \n] 0
} -result {ROW 0 3360 upright wsd_tap xb xb wsd_tap xb wsd_tap wsd_tap xb xa wsd_tap}

# ==== the array's coverage (flow/klayout/check_row_abut.py), on stand-in
# cells named as the descriptions' row cells (each 1 site, the tap 2), so
# the checker's own expectation, the descriptions, applies to them.
namespace eval ::wsd::rowlib {
    variable full_array ""
    proc standins {{leave_out {}}} {
        set parts {}
        foreach c [row_cells] {
            if {$c in $leave_out} continue
            set w [sites_nm [expr {$c eq $::wsd::row::tap_cell ? 2 : 1}]]
            lappend parts [gds $c $w]:$c
        }
        return $parts
    }
    proc check_abut {gds} {
        run $::env(PYTHON_EXE) [file join $::wsd::root flow klayout check_row_abut.py] $gds wsd_rows_abut
    }
    proc edited {args} {
        variable dir; variable cases; variable full_array
        set out [file join $dir edited_[join $args _].gds]
        exec $::env(PYTHON_EXE) [file join $cases edit_array.py] $full_array $out wsd_rows_abut {*}$args
        return $out
    }
    variable n_row [llength [row_cells]]
    variable n_pairs [expr {($n_row - 1) ** 2}]
}

test row-abut-coverage-full "an array of every row cell of the descriptions passes the coverage check, one row per row cell, n(1+3n) instances and (n-1)^2 ordered pairs of tapless cells" -body {
    lassign [::wsd::rowlib::array standins_all $::wsd::row::tap_cell {*}[::wsd::rowlib::standins]] gds rc out
    if {$rc} { error $out }
    set ::wsd::rowlib::full_array $gds
    lassign [::wsd::rowlib::check_abut $gds] rc out
    set n $::wsd::rowlib::n_row
    list $rc [string match "check_row_abut: PASS: wsd_rows_abut: $n rows, [expr {$n * (1 + 3 * $n)}] instances; all $::wsd::rowlib::n_pairs ordered pairs of the [expr {$n - 1}] tapless row cells*" $out]
} -result {0 1}

test row-abut-coverage-first-left-out "an array made without the first row cell (the case c-abut-coverage's off-by-one) fails: the cell is never placed and the 2n-3 pairs holding it are missing" -body {
    set first [lindex [::wsd::rowlib::row_cells] 0]
    lassign [::wsd::rowlib::array standins_short $::wsd::row::tap_cell {*}[::wsd::rowlib::standins [list $first]]] gds rc out
    if {$rc} { error $out }
    lassign [::wsd::rowlib::check_abut $gds] rc out
    set n [expr {$::wsd::rowlib::n_row - 1}]
    list $rc [string match "*FAIL: wsd_rows_abut: never placed: $first*" $out] \
        [string match "*FAIL: wsd_rows_abut: [expr {2 * $n - 1}] of $::wsd::rowlib::n_pairs ordered pairs of tapless row cells are not side by side between two $::wsd::row::tap_cell cells (first: $first $first;*" $out]
} -result {1 1 1}

test row-abut-coverage-last-left-out "an array without the last row cell fails the same way" -body {
    set last [lindex [::wsd::rowlib::row_cells] end]
    lassign [::wsd::rowlib::array standins_nolast $::wsd::row::tap_cell {*}[::wsd::rowlib::standins [list $last]]] gds rc out
    if {$rc} { error $out }
    lassign [::wsd::rowlib::check_abut $gds] rc out
    list $rc [string match "*never placed: $last*" $out]
} -result {1 1}

test row-abut-coverage-one-pair-gone "one cell dropped from the middle of one row: a gap and one missing pair, each named" -body {
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited drop 3 5]] rc out
    list $rc [regexp {FAIL: wsd_rows_abut: row 3: \S+ starts at x [0-9.]+ um, the cell before it ends at [0-9.]+: not abutted} $out] \
        [string match "*FAIL: wsd_rows_abut: 1 of $::wsd::rowlib::n_pairs ordered pairs*" $out]
} -result {1 1 1}

test row-abut-coverage-orientation "an odd row placed upright (not sharing its rail with the row below) fails" -body {
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited upright 1]] rc out
    list $rc [string match "*row 1: every cell must be mirrored*" $out]
} -result {1 1}

test row-abut-coverage-row-shifted "a row moved up by 5 nm (off its row) fails" -body {
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited shift 2 5]] rc out
    list $rc [string match "*row 2 spans y*" $out]
} -result {1 1}

test row-abut-coverage-unknown-cell "a cell that is not a row cell of the descriptions fails, named" -body {
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited rename 0 2 nokit_cell]] rc out
    list $rc [string match "*row 0: nokit_cell not a row cell of the descriptions*" $out]
} -result {1 1}

test row-abut-coverage-no-tap-end "a row whose last tap is gone fails" -body {
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited drop 0 [expr {3 * $::wsd::rowlib::n_row}]]] rc out
    list $rc [string match "*row 0 does not start and end with $::wsd::row::tap_cell*" $out]
} -result {1 1}

test row-abut-coverage-placement-kinds "an instance array, an instance whose cell has no DigiBnd and a top with no instance each fail, named (the check reads each placed cell's own box)" -body {
    set res {}
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited repeat 0 1]] rc out
    lappend res $rc [string match "*an instance array of *every cell is placed on its own here*" $out]
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited bare 0 1 wsd_bare]] rc out
    lappend res $rc [string match "*instance of wsd_bare has no DigiBnd 16/0*" $out]
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::edited empty]] rc out
    lappend res $rc [string match "*wsd_rows_abut holds no instance*" $out]
} -result {1 1 1 1 1 1}

test row-abut-coverage-expectation-unread "the check's own expectation that cannot be read fails it: no tclsh on PATH, a description that does not read, a template that does not load, a template tap that is not a row cell, a template that gives other than one tap and one height (sandbox copies of the flow)" -body {
    set res {}
    set py $::env(PYTHON_EXE)
    set saved $::env(PATH)
    set ::env(PATH) [::wsd::sandbox::path_without tclsh]
    set rc [catch {exec $py [file join $::wsd::root flow klayout check_row_abut.py] $::wsd::rowlib::full_array wsd_rows_abut 2>@1} out]
    set ::env(PATH) $saved
    lappend res $rc [string match "*FAIL: cannot run tclsh*" $out]
    foreach {name file from to text} {
        description cells/wsd_inv_1/cell.tcl "kind row_logic" "kind nokit_kind" "the descriptions did not read"
        template config/row_template.tcl "namespace eval ::wsd::row" "error nokit_template; namespace eval ::wsd::row" "tclsh failed"
        tap config/row_template.tcl "variable tap_cell wsd_tap" "variable tap_cell nokit_tap" "the template's tap cell nokit_tap is not a row cell of the descriptions"
        two_taps config/row_template.tcl "variable tap_cell wsd_tap" "variable tap_cell {wsd_tap nokit_tap}" "the row template * gave *, not its tap cell and row height"} {
        set b [::wsd::sandbox::copy row_lib_expect_$name]
        set path [file join $b $file]
        set t [::wsd::rowlib::slurp $path]
        if {[string first $from $t] < 0} { lappend res "$name: no '$from' in $file"; continue }
        ::wsd::rowlib::spit $path [string map [list $from $to] $t]
        set rc [catch {exec $py [file join $b flow klayout check_row_abut.py] $::wsd::rowlib::full_array wsd_rows_abut 2>@1} out]
        lappend res $rc [string match "*FAIL: $text*" $out]
    }
    set res
} -result {1 1 1 1 1 1 1 1 1 1}

test row-abut-coverage-unreadable "a missing array, a file that is not GDS and a GDS without the top cell each fail, named" -body {
    set res {}
    lassign [::wsd::rowlib::check_abut [file join $::wsd::rowlib::dir none.gds]] rc out
    lappend res $rc [string match "*no array GDS*" $out]
    set bad [::wsd::rowlib::spit [file join $::wsd::rowlib::dir garbled_array.gds] "not a stream file\n"]
    lassign [::wsd::rowlib::check_abut $bad] rc out
    lappend res $rc [string match "*cannot read*" $out]
    lassign [::wsd::rowlib::check_abut [::wsd::rowlib::gds wsd_other 480]] rc out
    lappend res $rc [string match "*no cell wsd_rows_abut in*" $out]
} -result {1 1 1 1 1 1}

# tap_pitch_max in sites; a cell of N sites makes the pair N + N, between
# taps of tap_width: the widest cell that passes has the most sites with
# tap_width + 2 N <= tap_pitch_max.
namespace eval ::wsd::rowlib {
    variable n_ok [expr {int(floor(([::wsd::row::value tap_pitch_max] - [::wsd::row::value tap_width]) / (2 * [::wsd::row::value site_width]) + 1e-9))}]
}
test row-abut-tap-pitch-at-limit "a cell of $::wsd::rowlib::n_ok sites: its pair with itself fits between taps at most tap_pitch_max apart" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set w [::wsd::rowlib::gds xw [::wsd::rowlib::sites_nm $::wsd::rowlib::n_ok]]
    lassign [::wsd::rowlib::array limit_ok wsd_tap $tap:wsd_tap $w:xw] gds rc out
    list $rc [regexp {widest tap to tap ([0-9.]+) um \(tap_pitch_max ([0-9.]+) um\)} $out -> span max] \
        [expr {$span <= $max && $max - $span < 2 * [::wsd::row::value site_width]}]
} -result {0 1 1}

test row-abut-tap-pitch-past-limit "a cell one site wider: its pair exceeds tap_pitch_max and the array fails, naming the pair" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set w [::wsd::rowlib::gds xw [::wsd::rowlib::sites_nm [expr {$::wsd::rowlib::n_ok + 1}]]]
    lassign [::wsd::rowlib::array limit_past wsd_tap $tap:wsd_tap $w:xw] gds rc out
    list $rc [string match "*wsd_tap xw xw spans * more than the template's tap_pitch_max*" $out] [file exists $gds]
} -result {1 1 0}

test row-abut-missing-gds "a missing GDS fails, naming it" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set none [file join $::wsd::rowlib::dir none.gds]
    lassign [::wsd::rowlib::array missing wsd_tap $tap:wsd_tap $none:xa] gds rc out
    list $rc [string match "*GDS of xa not found*" $out]
} -result {1 1}

test row-abut-no-digibnd "a GDS without DigiBnd fails, naming the cell" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3] 3360 --no-digibnd]
    lassign [::wsd::rowlib::array nodigibnd wsd_tap $tap:wsd_tap $a:xa] gds rc out
    list $rc [string match "*xa in * has no DigiBnd*" $out]
} -result {1 1}

test row-abut-garbled-gds "a GDS that is not GDS fails" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set bad [::wsd::rowlib::spit [file join $::wsd::rowlib::dir garbled.gds] "not a stream file\n"]
    lassign [::wsd::rowlib::array garbled wsd_tap $tap:wsd_tap $bad:xa] gds rc out
    list $rc [string match "*cannot read*garbled.gds*" $out]
} -result {1 1}

test row-abut-cell-missing "a GDS without the named cell fails" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3]]
    lassign [::wsd::rowlib::array nocell wsd_tap $tap:wsd_tap $a:xz] gds rc out
    list $rc [string match "*no cell xz in*" $out]
} -result {1 1}

test row-abut-wrong-height "a cell whose DigiBnd is not one row high (3.78 um) fails" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3] 3780]
    lassign [::wsd::rowlib::array height wsd_tap $tap:wsd_tap $a:xa] gds rc out
    list $rc [string match "*xa: DigiBnd height 3.780 um, the row's is 3.360 um*" $out]
} -result {1 1}

test row-abut-part-site "a cell not a whole number of sites wide (1.000 um) fails" -body {
    set tap [::wsd::rowlib::gds wsd_tap [::wsd::rowlib::sites_nm 2]]
    set a [::wsd::rowlib::gds xa 1000]
    lassign [::wsd::rowlib::array partsite wsd_tap $tap:wsd_tap $a:xa] gds rc out
    list $rc [string match "*xa: DigiBnd width 1.000 um is not a whole number*" $out]
} -result {1 1}

test row-abut-no-tap "a tap cell that is not among the given cells fails" -body {
    set a [::wsd::rowlib::gds xa [::wsd::rowlib::sites_nm 3]]
    lassign [::wsd::rowlib::array notap wsd_tap $a:xa] gds rc out
    list $rc [string match "*tap cell wsd_tap is not among the given cells*" $out]
} -result {1 1}

# ==== kit equivalents

test row-kit-equivalents-listed "every §3 row cell and every described row cell has a kit entry (wsd_tap none; wsd_tspc_div2 the kit's dfrbp_1)" -body {
    set missing {}
    foreach c [lsort -unique [concat $::wsd::rowlib::spec_cells [::wsd::rowlib::row_cells]]] {
        if {[catch {::wsd::kit::equivalent $c}]} { lappend missing $c }
    }
    list $missing [::wsd::kit::equivalent wsd_tap] [::wsd::kit::equivalent wsd_tspc_div2] [::wsd::kit::equivalent wsd_inv_4] \
        [expr {[lsort [::wsd::kit::cells]] eq [lsort $::wsd::rowlib::spec_cells]}]
} -result {{} {} sg13g2_dfrbp_1 sg13g2_inv_4 1}

test row-kit-equivalents-in-kit "every kit cell named is a MACRO of the kit's LEF" -body {
    set kit [::wsd::rowlib::slurp $::wsd::rowlib::kit_lef]
    set absent {}
    foreach c [::wsd::kit::cells] {
        set k [::wsd::kit::equivalent $c]
        if {$k ne "" && ![regexp -line "^MACRO $k\\s*$" $kit]} { lappend absent $k }
    }
    set absent
} -result {}

test row-kit-equivalents-unknown "a cell whose description states no kit cell is an error naming it" -body {
    set c [lindex [::wsd::cell::known scl] 0]
    list [catch {::wsd::kit::equivalent $c} msg] [string match "*$c: its description states no kit_cell*" $msg]
} -result {1 1}

# ==== the area table

test row-area-table "the table of two cells: widths in sites, areas, the kit cells, ratios and the dated Command line" -body {
    lassign [::wsd::rowlib::area two wsd_inv_1 [::wsd::rowlib::mini_lef wsd_inv_1 3] wsd_tap [::wsd::rowlib::mini_lef wsd_tap 2]] rc out
    list $rc [regexp -line {^Command: `make row-area`; table written \d{4}-\d{2}-\d{2} \(UTC\)\.$} $out] \
        [regexp -line {^\| wsd_inv_1 \| 3 \| 1.44 \| 4.8384 \| sg13g2_inv_1 \| 3 \| 5.4432 \| 0.889 \|$} $out] \
        [regexp -line {^\| wsd_tap \| 2 \| 0.96 \| 3.2256 \| none \| - \| - \| - \|$} $out] \
        [regexp {kit site CoreSite 0.48 x 3.78 um} $out] \
        [expr {[::wsd::rowlib::undated $out] ne $out}]
} -result {0 1 1 1 1 1}

# Ratio picks on unequal inputs, in both orders: wsd_inv_1 at 3 sites
# (0.889 of the kit's inv_1), wsd_inv_2 at 6 sites (1.333 of inv_2's 4).
foreach {order cells} {ab {wsd_inv_1 wsd_inv_2} ba {wsd_inv_2 wsd_inv_1}} {
    test row-area-ratio-picks-$order "largest and smallest ratio and the cell above the kit's area, cells given as $cells" -body {
        set args {}
        foreach c $cells { lappend args $c [::wsd::rowlib::mini_lef $c [expr {$c eq "wsd_inv_1" ? 3 : 6}]] }
        lassign [::wsd::rowlib::area ratio_$order {*}$args] rc out
        list $rc [regexp -inline -line {^Largest ratio: .*$} $out] [regexp -inline -line {^- wsd_inv_\d: .*$} $out]
    } -result {0 {{Largest ratio: wsd_inv_2 (1.333 of sg13g2_inv_2); smallest ratio: wsd_inv_1 (0.889 of sg13g2_inv_1).}} {{- wsd_inv_2: 9.6768 um^2 against sg13g2_inv_2's 7.2576 um^2 (ratio 1.333)}}}
}

# Equal ratios: the first in the table's order is named, with the count of
# the others that share it (wsd_inv_1 at 3 sites and wsd_fill_1 at 1 site
# both 0.889; wsd_inv_2 at 3 sites 0.667 of inv_2's 4).
foreach {order cells} {ab {wsd_inv_1 wsd_fill_1 wsd_inv_2} ba {wsd_fill_1 wsd_inv_1 wsd_inv_2}} {
    test row-area-ratio-tie-$order "a tie for the largest ratio names the first given ([lindex $cells 0]) and the one sharing it" -body {
        set args {}
        foreach c $cells { lappend args $c [::wsd::rowlib::mini_lef $c [expr {$c eq "wsd_fill_1" ? 1 : 3}]] }
        lassign [::wsd::rowlib::area tie_$order {*}$args] rc out
        list $rc [regexp -inline -line {^Largest ratio: .*$} $out]
    } -result [list 0 [list "Largest ratio: [lindex $cells 0] (0.889 of [string map {wsd_ sg13g2_} [lindex $cells 0]], as 1 other cell); smallest ratio: wsd_inv_2 (0.667 of sg13g2_inv_2)."]]
}

# "Above the kit's area" at its limit: wsd_fill_8 at 9 sites equals the
# kit's fill_8 (9 x 0.48 x 3.36 = 8 x 0.48 x 3.78), at 10 sites it is above.
test row-area-above-at-limit "a cell equal to its kit cell's area is not listed as above it" -body {
    lassign [::wsd::rowlib::area equal wsd_fill_8 [::wsd::rowlib::mini_lef wsd_fill_8 9]] rc out
    list $rc [regexp -line {^\| wsd_fill_8 \| 9 .* \| 1.000 \|$} $out] [regexp {No row cell is above its kit cell's area.} $out]
} -result {0 1 1}
test row-area-above-past-limit "a cell one site past its kit cell's area is listed as above it" -body {
    lassign [::wsd::rowlib::area above wsd_fill_8 [::wsd::rowlib::mini_lef wsd_fill_8 10]] rc out
    list $rc [regexp -line {^- wsd_fill_8: 16.1280 um\^2 against sg13g2_fill_8's 14.5152 um\^2 \(ratio 1.111\)$} $out]
} -result {0 1}

test row-area-missing-lef "a missing LEF fails, naming it" -body {
    lassign [::wsd::rowlib::run tclsh [file join $::wsd::root flow row area_table.tcl] --command "make row-area" \
        [file join $::wsd::rowlib::dir none wsd_inv_1.lef]] rc out
    list $rc [string match "*LEF not found: *none/wsd_inv_1.lef*" $out]
} -result {1 1}

test row-area-garbled-lef "an unparsed line in a LEF fails (OpenROAD discards the file), naming the file" -body {
    lassign [::wsd::rowlib::area garbled wsd_inv_1 [::wsd::rowlib::mini_lef wsd_inv_1 3 "  FOO BAR 12 ;\n"]] rc out
    list $rc [string match "*OpenROAD reading the LEFs*garbled/wsd_inv_1.lef*" $out]
} -result {1 1}

test row-area-no-size "a LEF without SIZE fails, naming the cell" -body {
    lassign [::wsd::rowlib::area nosize wsd_inv_1 [::wsd::rowlib::mini_lef wsd_inv_1 3 "" 0]] rc out
    list $rc [string match "*wsd_inv_1: no SIZE in *" $out]
} -result {1 1}

test row-area-no-macro "a LEF whose MACRO is another cell's fails" -body {
    lassign [::wsd::rowlib::area nomacro wsd_inv_1 [::wsd::rowlib::mini_lef wsd_inv_2 3]] rc out
    list $rc [string match "*holds no MACRO wsd_inv_1*" $out]
} -result {1 1}

test row-area-no-kit-entry "a cell whose description states no kit cell fails" -body {
    set c [lindex [::wsd::cell::known scl] 0]
    lassign [::wsd::rowlib::area nokit $c [::wsd::rowlib::mini_lef $c 3]] rc out
    list $rc [string match "*$c: its description states no kit_cell*" $out]
} -result {1 1}

test row-area-one-of-three-fails "three LEFs, the second without SIZE: the table fails naming that cell; the other two alone pass" -body {
    set a [::wsd::rowlib::mini_lef wsd_inv_1 3]
    set b [::wsd::rowlib::mini_lef wsd_inv_2 4 "" 0]
    set c [::wsd::rowlib::mini_lef wsd_fill_1 1]
    lassign [::wsd::rowlib::area three wsd_inv_1 $a wsd_inv_2 $b wsd_fill_1 $c] rc1 out1
    lassign [::wsd::rowlib::area two_ok wsd_inv_1 $a wsd_fill_1 $c] rc2 out2
    list $rc1 [string match "*wsd_inv_2: no SIZE*" $out1] [string match "*wsd_inv_1:*" $out1] [string match "*wsd_fill_1:*" $out1] $rc2
} -result {1 1 0 0 0}

test row-area-committed "lib/area.md is the table of the committed row-cell LEFs (the date aside): make row-area was run" -body {
    set lefs [lmap c [::wsd::rowlib::row_cells] { ::wsd::rowlib::committed $c }]
    lassign [::wsd::rowlib::run tclsh [file join $::wsd::root flow row area_table.tcl] --command "make row-area" {*}$lefs] rc out
    if {$rc} { error $out }
    set f [file join $::wsd::root lib area.md]
    if {![file exists $f]} { error "no lib/area.md" }
    expr {[::wsd::rowlib::undated [string trimright [::wsd::rowlib::slurp $f] \n]] eq [::wsd::rowlib::undated $out] ? "equal" : "differs"}
} -result equal

# ==== each committed row-cell LEF: the row check and OpenROAD's reading

namespace eval ::wsd::rowlib {
    # Every committed row-cell LEF that exists, read at once, as the block flow does.
    variable all_lefs [lmap c [row_cells] { expr {[file exists [committed $c]] ? [committed $c] : [continue]} }]
    variable all_read [openroad_read $all_lefs]
}

test row-lef-openroad-no-warning "OpenROAD reads the kit's tech LEF, lib/wsd_site.lef and every committed row-cell LEF with no warning" -body {
    lassign $::wsd::rowlib::all_read rc out
    list $rc [lsearch -all -inline -regexp [split $out \n] {\[(WARNING|ERROR)}]
} -result {0 {}}

foreach cell [::wsd::rowlib::row_cells] {
    test row-lef-committed-$cell "$cell has a committed LEF" -body {
        file exists [::wsd::rowlib::committed $cell]
    } -result 1

    test row-lef-check-$cell "$cell's committed LEF passes the row-cell LEF check" -body {
        set r [::wsd::rowlib::run tclsh [file join $::wsd::root flow lef check_row_lef.tcl] [::wsd::rowlib::committed $cell] $cell]
        if {[lindex $r 0]} { lindex $r 1 } else { lindex $r 0 }
    } -result 0

    test row-lef-openroad-$cell "OpenROAD reads $cell on wsd_site with each pin's direction and use as described" -body {
        ::wsd::rowlib::readback_diff [lindex $::wsd::rowlib::all_read 2] $cell
    } -result {}

    if {![file exists [::wsd::rowlib::committed $cell]]} continue
    set pin [::wsd::rowlib::target $cell]
    set use [dict get [::wsd::cell::port_info $cell $pin] use]

    test row-lef-size-part-site-$cell "$cell's LEF with SIZE 0.1 um wider (not whole sites) fails" -body {
        set t [::wsd::rowlib::resize [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] 0.1]
        lassign [::wsd::rowlib::check_lef $cell $t size] rc out
        list $rc [string match "*SIZE width * is not a whole number of 0.48 um sites*" $out]
    } -result {1 1}

    test row-lef-size-one-site-$cell "$cell's LEF one whole site wider: no SIZE failure (whole sites), but its rails no longer span the width" -body {
        set t [::wsd::rowlib::resize [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] [::wsd::row::value site_width]]
        lassign [::wsd::rowlib::check_lef $cell $t size_site] rc out
        list $rc [regexp {SIZE width} $out] [regexp {no Metal1 shape is the rail} $out]
    } -result {1 0 1}

    test row-lef-pin-off-y-$cell "$cell's pin $pin moved 0.1 um in y (off its [expr {$use in {power ground} ? "rail" : "Metal1 track"}]) fails, naming it" -body {
        set t [::wsd::rowlib::move_pin [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] $pin 0 0.1]
        lassign [::wsd::rowlib::check_lef $cell $t off_y] rc out
        list $rc [string match "*PIN $pin*" $out]
    } -result {1 1}

    if {$use ni {power ground}} {
        test row-lef-pin-off-x-$cell "$cell's pin $pin moved 0.1 um in x (off the site centres) fails, naming it" -body {
            set t [::wsd::rowlib::move_pin [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] $pin 0.1 0]
            lassign [::wsd::rowlib::check_lef $cell $t off_x] rc out
            list $rc [string match "*PIN $pin: its Metal1 * holds no Via1 landing*" $out]
        } -result {1 1}

        test row-lef-pin-one-site-$cell "$cell's pin $pin moved one site in x and one track in y stays on the grids (no false alarm)" -body {
            set t [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]]
            lassign [::wsd::rowlib::pin_span $t $pin] a b
            regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} [string range $t $a $b] -> x0 y0 x1 y1
            # Down a track if that stays inside the row, else up; left a site if inside, else right.
            set dy [expr {$y0 - [::wsd::row::value track_pitch] > [::wsd::row::value track_pitch] / 2 ? -1 : 1}]
            set dx [expr {$x0 - [::wsd::row::value site_width] > 0 ? -1 : 1}]
            set t [::wsd::rowlib::move_pin $t $pin [expr {$dx * [::wsd::row::value site_width]}] [expr {$dy * [::wsd::row::value track_pitch]}]]
            lassign [::wsd::rowlib::check_lef $cell $t on_grid] rc out
            list [regexp "PIN $pin" $out] [regexp {not a whole number|DIRECTION|USE} $out]
        } -result {0 0}
    }

    set dir [dict get [::wsd::cell::port_info $cell $pin] direction]
    set other [expr {$dir eq "input" ? "OUTPUT" : "INPUT"}]
    test row-lef-direction-$cell "$cell's pin $pin with DIRECTION $other fails the row check and OpenROAD's read-back" -body {
        set t [::wsd::rowlib::set_pin [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] $pin DIRECTION $other]
        lassign [::wsd::rowlib::check_lef $cell $t direction] rc out
        set f [file join $::wsd::rowlib::dir lef direction $cell.lef]
        lassign [::wsd::rowlib::openroad_read [list $f]] orc oout macros
        list $rc [string match "*PIN $pin: DIRECTION '$other'*" $out] $orc [expr {[::wsd::rowlib::readback_diff $macros $cell] ne ""}]
    } -result {1 1 0 1}

    test row-lef-use-$cell "$cell's pin $pin with USE changed fails" -body {
        set t [::wsd::rowlib::set_pin [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] $pin USE [expr {$use eq "signal" ? "CLOCK" : "SIGNAL"}]]
        lassign [::wsd::rowlib::check_lef $cell $t use] rc out
        list $rc [string match "*PIN $pin: USE*" $out]
    } -result {1 1}

    test row-lef-site-$cell "$cell's LEF on the kit's CoreSite fails" -body {
        set t [string map {"SITE wsd_site ;" "SITE CoreSite ;"} [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]]]
        lassign [::wsd::rowlib::check_lef $cell $t site] rc out
        list $rc [string match "*SITE 'CoreSite', not wsd_site*" $out]
    } -result {1 1}

    test row-lef-symmetry-$cell "$cell's LEF with SYMMETRY Y only fails" -body {
        set t [regsub {SYMMETRY [XY ]+;} [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]] {SYMMETRY Y ;}]
        lassign [::wsd::rowlib::check_lef $cell $t symmetry] rc out
        list $rc [string match "*SYMMETRY 'Y', not X Y*" $out]
    } -result {1 1}

    test row-lef-pin-missing-$cell "$cell's LEF without pin $pin fails" -body {
        set t [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]]
        set t [string replace $t {*}[::wsd::rowlib::pin_span $t $pin] "\n"]
        lassign [::wsd::rowlib::check_lef $cell $t pin_missing] rc out
        list $rc [string match "*no PIN $pin *" $out]
    } -result {1 1}

    test row-lef-garbled-$cell "$cell's LEF with a garbled RECT fails" -body {
        set t [::wsd::rowlib::slurp [::wsd::rowlib::committed $cell]]
        lassign [::wsd::rowlib::pin_span $t $pin] a b
        set block [string range $t $a $b]
        regsub {RECT ([-0-9.]+)} $block {RECT x\1} block
        lassign [::wsd::rowlib::check_lef $cell [string replace $t $a $b $block] garbled] rc out
        list $rc [string match "*is not a number*" $out]
    } -result {1 1}
}

# One pin of several off its grid: only that pin is named.
test row-lef-one-pin-of-several "wsd_inv_1 with Y off its track and A in place: the check names Y alone" -body {
    set t [::wsd::rowlib::move_pin [::wsd::rowlib::slurp [::wsd::rowlib::committed wsd_inv_1]] Y 0 0.1]
    lassign [::wsd::rowlib::check_lef wsd_inv_1 $t one_of_several] rc out
    list $rc [regexp {PIN Y:} $out] [regexp {PIN A:|PIN VDD|PIN VSS} $out]
} -result {1 1 0}

test row-lef-missing-file "a missing LEF fails the row check" -body {
    lassign [::wsd::rowlib::run tclsh [file join $::wsd::root flow lef check_row_lef.tcl] [file join $::wsd::rowlib::dir none.lef] wsd_inv_1] rc out
    list $rc [string match "*file not found*" $out]
} -result {1 1}

test row-lef-other-macro "a LEF without the cell's MACRO fails the row check" -body {
    lassign [::wsd::rowlib::check_lef wsd_inv_1 [::wsd::rowlib::mini_lef wsd_inv_2 3] other_macro] rc out
    list $rc [string match "*no MACRO wsd_inv_1*" $out]
} -result {1 1}

test row-lef-not-row-cell "an SCL cell is refused by the row check" -body {
    lassign [::wsd::rowlib::run tclsh [file join $::wsd::root flow lef check_row_lef.tcl] \
        [file join $::wsd::root cells wsd_scl_latch wsd_scl_latch.lef] wsd_scl_latch] rc out
    list $rc [string match "*not a row cell*" $out]
} -result {1 1}

# ==== the frame (flow/klayout/row_frame.py), DigiBnd (add_digibnd.py) and
# the frame's schematic (flow/row/frame_cdl.tcl), on stand-in cells

namespace eval ::wsd::rowlib {
    proc frame {tag args} {
        variable dir
        set out [file join $dir frame_$tag.gds]
        file delete -force $out
        lappend out {*}[run $::env(PYTHON_EXE) [file join $::wsd::root flow klayout row_frame.py] $out ${tag}_frame {*}$args]
    }
    # Cell NAME's boxes per layer "L/D" in OUT.gds, as (l b r t) in nm, sorted.
    proc boxes {gds name layer} {
        set py {
import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1]); c = l.cell(sys.argv[2])
li = l.layer(*map(int, sys.argv[3].split("/")))
print(sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in db.Region(c.begin_shapes_rec(li)).merged().each()))
}
        lindex [run $::env(PYTHON_EXE) -c $py $gds $name $layer] 1
    }
}

test row-frame-places "three stand-in cells side by side by their DigiBnd widths, flat, in one top cell" -body {
    set t [::wsd::rowlib::gds rsx_tap 960]; set c [::wsd::rowlib::gds rsx_cell 1440]
    lassign [::wsd::rowlib::frame ok $t:rsx_tap $c:rsx_cell $t:rsx_tap] out rc msg
    list $rc [string match "*rsx_tap | rsx_cell | rsx_tap, 3.360 um*" $msg] [::wsd::rowlib::boxes $out ok_frame 16/0]
} -result {0 1 {[(0, 0, 3360, 3360)]}}

test row-frame-fails "a missing GDS, a garbled GDS, a cell it lacks, a cell without DigiBnd and a bad argument each fail, named" -body {
    set t [::wsd::rowlib::gds rsx_tap 960]
    set bad [::wsd::rowlib::spit [file join $::wsd::rowlib::dir garbled.gds] "not a GDS\n"]
    set res {}
    foreach {args pattern} [list \
        [list $t:rsx_tap [file join $::wsd::rowlib::dir none.gds]:rsx_cell] "*" \
        [list $t:rsx_tap $bad:rsx_cell] "*" \
        [list $t:rsx_none] "*no cell rsx_none*" \
        [list [::wsd::rowlib::gds rsx_bare 1440 3360 --no-digibnd]:rsx_bare] "*has no DigiBnd*" \
        [list rsx_tap] "*is not GDS:CELL*"] {
        lassign [::wsd::rowlib::frame bad {*}$args] out rc msg
        lappend res [expr {$rc != 0 && $rc != 99 && [string match $pattern $msg]}]
    }
    set res
} -result {1 1 1 1 1}

test row-frame-no-klayout "without the klayout module the frame fails" -body {
    lassign [::wsd::rowlib::run /usr/bin/false [file join $::wsd::root flow klayout row_frame.py] x.gds x a:b] rc out
    expr {$rc != 0}
} -result 1

test row-digibnd-over-frame "DigiBnd is put over the boundary of the cell's frame; a GDS without it, or without the cell, fails" -body {
    set py {
import sys, klayout.db as db
l = db.Layout(); l.dbu = 0.001; c = l.create_cell("rsx_cell")
c.shapes(l.layer(8, 0)).insert(db.Box(0, -135, 1440, 135))
if sys.argv[2] == "1": c.shapes(l.layer(189, 4)).insert(db.Box(0, 0, 1440, 3360))
l.write(sys.argv[1])
}
    set d $::wsd::rowlib::dir
    ::wsd::rowlib::run $::env(PYTHON_EXE) -c $py [file join $d bnd.gds] 1
    ::wsd::rowlib::run $::env(PYTHON_EXE) -c $py [file join $d nobnd.gds] 0
    set tool [file join $::wsd::root flow klayout add_digibnd.py]
    lassign [::wsd::rowlib::run $::env(PYTHON_EXE) $tool [file join $d bnd.gds] [file join $d bnd_out.gds] rsx_cell] rc1 o1
    lassign [::wsd::rowlib::run $::env(PYTHON_EXE) $tool [file join $d nobnd.gds] [file join $d nobnd_out.gds] rsx_cell] rc2 o2
    lassign [::wsd::rowlib::run $::env(PYTHON_EXE) $tool [file join $d bnd.gds] [file join $d x_out.gds] rsx_none] rc3 o3
    list $rc1 [::wsd::rowlib::boxes [file join $d bnd_out.gds] rsx_cell 16/0] [expr {$rc2 != 0}] [string match "*no boundary*" $o2] \
        [expr {$rc3 != 0}] [string match "*no cell rsx_none*" $o3]
} -result {0 {[(0, 0, 1440, 3360)]} 1 1 1 1}

test row-frame-cdl "the frame's schematic instantiates the cell by position in the description's order; a CDL without the cell's .SUBCKT fails" -body {
    set cell [lindex [::wsd::cell::known row_logic] 0]
    set cdl [::wsd::rowlib::spit [file join $::wsd::rowlib::dir $cell.cdl] \
        [exec [info nameofexecutable] [file join $::wsd::root flow cell write_cdl.tcl] $cell]]
    set tool [file join $::wsd::root flow row frame_cdl.tcl]
    lassign [::wsd::rowlib::run [info nameofexecutable] $tool $cell $cdl] rc1 out
    set other [::wsd::rowlib::spit [file join $::wsd::rowlib::dir other.cdl] ".SUBCKT nokit_cell A\n.ENDS\n"]
    lassign [::wsd::rowlib::run [info nameofexecutable] $tool $cell $other] rc2 out2
    set ports [join [::wsd::cell::ports $cell]]
    list $rc1 [regexp -line "^\\.SUBCKT ${cell}_frame $ports\$" $out] [regexp -line "^XCELL $ports $cell\$" $out] \
        [expr {$rc2 != 0}] [string match "*has no .SUBCKT $cell line*" $out2]
} -result {0 1 1 1 1}

if {![info exists ::wsd::in_runner]} {cleanupTests}
