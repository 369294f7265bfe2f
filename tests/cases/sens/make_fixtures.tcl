# Regenerates the fixtures of tests/sensitivity.test that the real flow
# makes, for every cell of kind scl whose stimulus has a `sensitivity` line:
#   <cell>_<corner>.tcl     results of flow/sim/sensitivity_bench.tcl on the
#                           schematic fixture tests/cases/sim/<cell>_schematic.cdl
#                           with the toggle-rate fixture
#                           tests/cases/sim/<cell>_<corner>.tcl as --sim-results,
#                           at each corner of scl_table_corners (config/limits.tcl),
#                           the stimulus's own frequency list and steps
#   xc_<cell>_<corner>.tcl  summaries of flow/sim/crosscheck_sensitivity.tcl on
#                           each of those results files, biased from the SCL
#                           cross-check fixture tests/cases/sim/xc_<cell>_<corner>.tcl
# Each file gets a "note" key saying how it was made; the only edit after
# the run is that the paths (netlist, sim_results, results) are made
# relative to the project root, so that the files read the same in any clone.
#
#   cd <project root> && PDK_ROOT=... tclsh tests/cases/sens/make_fixtures.tcl
# Needs ngspice, Icarus Verilog and the kit; about 4 minutes per corner on
# one core (the corners run one after the other). Run folders:
# build/sens/fixtures/.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
namespace eval ::wsd { variable root }
set ::wsd::root $root
source [file join $root flow sim sensitivity_lib.tcl]
cd $root
set ::env(PDK) ihp-sg13g2
set cases [file join tests cases sens]
set simcases [file join tests cases sim]
set tclsh [info nameofexecutable]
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

foreach cell [::wsd::cell::known scl] {
    if {![dict size [dict get [::wsd::sim::stimulus $cell] sensitivity]]} continue
    set cdl [file join $simcases ${cell}_schematic.cdl]
    foreach corner [dict get $limits scl_table_corners] {
        set simres [file join $simcases ${cell}_$corner.tcl]
        set run [file join build sens fixtures $cell $corner]
        file delete -force $run
        puts "make_fixtures: sensitivity_bench $cell $corner ..."
        exec $tclsh flow/sim/sensitivity_bench.tcl --cell $cell --netlist $cdl --corner $corner --rundir $run \
            --sim-results $simres >@ stdout 2>@ stderr
        set r [read_dict [file join $run results.tcl]]
        dict set r netlist [relative [dict get $r netlist]]
        dict set r sim_results [relative [dict get $r sim_results]]
        set note "results of flow/sim/sensitivity_bench.tcl --cell $cell --netlist $cdl --corner $corner --sim-results $simres, run $date by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script"
        set out [file join $cases ${cell}_$corner.tcl]
        write_dict $out [dict merge [dict create note $note] $r]
        puts "make_fixtures: wrote $out"

        set xrun [file join build sens fixtures $cell xc_$corner]
        file delete -force $xrun
        puts "make_fixtures: crosscheck_sensitivity $cell $corner ..."
        set xcres [file join $simcases xc_${cell}_$corner.tcl]
        exec $tclsh flow/sim/crosscheck_sensitivity.tcl --cell $cell --netlist $cdl --corner $corner --rundir $xrun \
            --results $out --sim-results $simres --xc-results $xcres >@ stdout 2>@ stderr
        set x [read_dict [file join $xrun crosscheck.tcl]]
        foreach k {netlist results sim_results} { dict set x $k [relative [dict get $x $k]] }
        set note "summary of flow/sim/crosscheck_sensitivity.tcl --cell $cell --netlist $cdl --corner $corner --results $out --sim-results $simres --xc-results $xcres, run $date by tclsh tests/cases/sens/make_fixtures.tcl; the netlist, results and sim_results keys made relative to the project root by that script"
        set xout [file join $cases xc_${cell}_$corner.tcl]
        write_dict $xout [dict merge [dict create note $note] $x]
        puts "make_fixtures: wrote $xout"
    }
}
