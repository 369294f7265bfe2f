# Regenerates the fixtures of tests/sim.test that the real flow makes:
#   <cell>_schematic.cdl      tclsh flow/cell/write_cdl.tcl <cell> (default sizing)
#   <cell>_<corner>.tcl       results of flow/sim/scl_bench.tcl on that
#                             schematic at each corner of scl_table_corners
#                             (config/limits.tcl), toggle search narrowed to
#                             the bounds in $search below (the same for every
#                             file, as write_scl_table.tcl demands)
#   xc_<cell>_<corner>.tcl    summaries of flow/sim/crosscheck_scl.tcl on
#                             each of those results files
# for every cell of kind scl (flow/cell/describe.tcl). Each results and
# summary file gets a "note" key saying how it was made; the only edit after
# the run is that the paths (netlist, results) are made relative to the
# project root, so that the files read the same in any clone.
#
#   cd <project root> && PDK_ROOT=... tclsh tests/cases/sim/make_fixtures.tcl
# Needs ngspice, Icarus Verilog and the kit; about 2 minutes on one core.
# Run folders: build/sim/fixtures/.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
namespace eval ::wsd { variable root }
set ::wsd::root $root
source [file join $root flow sim scl_lib.tcl]
cd $root
set ::env(PDK) ihp-sg13g2
set cases [file join tests cases sim]
set tclsh [info nameofexecutable]
# The default lower bound (1 GHz) fails on the schematic at slow (the
# divider's output decays in the long hold phases of a slow sine clock), so
# the search starts at 2 GHz; 10 steps give a bracket of 11.7 MHz.
set search {--fmax-lo 2e9 --fmax-hi 14e9 --fmax-steps 10}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set limits [::wsd::sim::load_limits]

proc relative {path} { return [::wsd::sim::project_path $path] }
proc write_dict {path d} {
    set f [open $path w]
    dict for {k v} $d { puts $f [list $k $v] }
    close $f
}
proc read_dict {path} {
    set f [open $path r]; set d [read $f]; close $f
    return $d
}

foreach cell [::wsd::cell::known] {
    if {[::wsd::cell::kind $cell] ne "scl"} continue
    set cdl [file join $cases ${cell}_schematic.cdl]
    exec $tclsh flow/cell/write_cdl.tcl $cell > $cdl
    puts "make_fixtures: wrote $cdl"
    foreach corner [dict get $limits scl_table_corners] {
        set run [file join build sim fixtures $cell $corner]
        file delete -force $run
        puts "make_fixtures: scl_bench $cell $corner ..."
        exec $tclsh flow/sim/scl_bench.tcl --cell $cell --netlist $cdl --corner $corner --rundir $run {*}$search
        set r [read_dict [file join $run results.tcl]]
        dict set r netlist [relative [dict get $r netlist]]
        set note "results of flow/sim/scl_bench.tcl --cell $cell --netlist $cdl --corner $corner $search (the schematic written by tclsh flow/cell/write_cdl.tcl $cell), run $date by tclsh tests/cases/sim/make_fixtures.tcl; the netlist key made relative to the project root by that script"
        set out [file join $cases ${cell}_$corner.tcl]
        write_dict $out [dict merge [dict create note $note] $r]
        puts "make_fixtures: wrote $out"

        set xrun [file join build sim fixtures $cell xc_$corner]
        file delete -force $xrun
        puts "make_fixtures: crosscheck_scl $cell $corner ..."
        exec $tclsh flow/sim/crosscheck_scl.tcl --cell $cell --netlist $cdl --corner $corner --rundir $xrun --results $out
        set x [read_dict [file join $xrun crosscheck.tcl]]
        dict set x netlist [relative [dict get $x netlist]]
        dict set x results [relative [dict get $x results]]
        set note "summary of flow/sim/crosscheck_scl.tcl --cell $cell --netlist $cdl --corner $corner --results $out, run $date by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script"
        set xout [file join $cases xc_${cell}_$corner.tcl]
        write_dict $xout [dict merge [dict create note $note] $x]
        puts "make_fixtures: wrote $xout"
    }
}
