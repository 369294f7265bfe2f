# Plot of a divider's input sensitivity (whetstone-div specification,
# §4): the least sine amplitude per side (mV) against the clock
# frequency (GHz), one curve per corner, the §4 amplitude as a line, the
# frequencies that do not divide at it marked on that line, and each
# corner's self-oscillation frequency seen as an input frequency (twice the
# output's) as a dashed vertical line where it oscillates.
#
#   tclsh flow/sim/sensitivity_plot.tcl --out PNG SENS_RESULTS.tcl [SENS_RESULTS.tcl ...]
#
# Reads each results file with sensitivity_lib.tcl's reader (a garbled or
# inconsistent file stops the plot), writes beside PNG the gnuplot script
# sensitivity.gp and one data file per corner, and runs gnuplot (pngcairo).
# Exit 0 when gnuplot wrote a non-empty PNG; 1 on any failure (gnuplot
# missing or failing, a results file unreadable, two files of one corner
# or of different cells); 2 on bad arguments.

source [file join [file dirname [file normalize [info script]]] sensitivity_lib.tcl]

proc die {msg} {
    puts stderr "sensitivity_plot: FAIL: $msg"
    exit 1
}

set out ""
set files {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--out"} {
        if {$i + 1 >= $argc} { puts stderr "sensitivity_plot: --out needs a file"; exit 2 }
        set out [lindex $argv [incr i]]
    } elseif {[string match --* $a]} {
        puts stderr "sensitivity_plot: unknown option '$a'"; exit 2
    } else {
        lappend files $a
    }
}
if {$out eq "" || ![llength $files]} {
    puts stderr "usage: tclsh flow/sim/sensitivity_plot.tcl --out PNG SENS_RESULTS.tcl \[SENS_RESULTS.tcl ...\]"
    exit 2
}

proc write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# Curves, in limits.tcl's corner order.
if {[catch {::wsd::sim::load_limits} limits]} { die $limits }
set rows {}
set cell ""
foreach path $files {
    if {[catch {::wsd::sens::read_results $path} r]} { die $r }
    if {$cell ne "" && [dict get $r cell] ne $cell} { die "$path holds results of [dict get $r cell], not $cell" }
    set cell [dict get $r cell]
    if {[dict exists $rows [dict get $r corner]]} { die "two results files for corner [dict get $r corner]" }
    dict set rows [dict get $r corner] $r
}
set order {}
foreach c [concat [dict get $limits scl_table_corners] [lsort [dict keys $rows]]] {
    if {[dict exists $rows $c] && $c ni $order} { lappend order $c }
}
if {[auto_execok gnuplot] eq ""} { die "gnuplot not found on PATH" }

set out [file normalize $out]
set dir [file dirname $out]
file mkdir $dir
file delete -force $out
set hi ""
set fmax_all 0
set plots {}
set osc_lines ""
set colours {#1f5fa8 #c0392b #2e8b57 #7f5fa8}
# A marker of its own per corner: the failing frequencies of two corners
# often coincide.
set markers {{pt 2 ps 2.5} {pt 6 ps 3.5} {pt 4 ps 3} {pt 8 ps 3}}
set nosc 0
set i 0
foreach c $order {
    set r [dict get $rows $c]
    set hi [dict get $r amplitude_max_V]
    set colour [lindex $colours [expr {$i % [llength $colours]}]]
    set pass "# $c: frequency (GHz), least amplitude per side (mV), greatest failing (mV)\n"
    set nodiv "# $c: frequencies (GHz) that do not divide at the §4 amplitude\n"
    set nn 0
    foreach p [dict get $r points] {
        set f [expr {[dict get $p f_Hz] / 1e9}]
        set fmax_all [expr {max($fmax_all, $f)}]
        if {[dict get $p divides]} {
            append pass [format "%.6g %.6g %.6g\n" $f [expr {1e3 * [dict get $p pass_V]}] [expr {1e3 * [dict get $p fail_V]}]]
        } else {
            append nodiv [format "%.6g %.6g\n" $f [expr {1e3 * $hi}]]
            incr nn
        }
    }
    write_file [file join $dir sens_$c.dat] $pass
    write_file [file join $dir nodiv_$c.dat] $nodiv
    lappend plots "'sens_$c.dat' using 1:2 with linespoints lw 2 pt 7 ps 1.2 lc rgb '$colour' title '$c: least amplitude'"
    lappend plots "'sens_$c.dat' using 1:2:3:2 with yerrorbars lw 1 pt 0 lc rgb '$colour' notitle"
    if {$nn} {
        lappend plots "'nodiv_$c.dat' using 1:2 with points [lindex $markers [expr {$i % [llength $markers]}]] lw 3 lc rgb '$colour' title '$c: does not divide at [format %.0f [expr {1e3 * $hi}]] mV'"
    }
    set o [dict get $r osc]
    if {[dict get $o oscillates]} {
        set fin [expr {2 * [dict get $o f_Hz] / 1e9}]
        append osc_lines [format "set arrow from %.6g, graph 0 to %.6g, graph 1 nohead dt 2 lw 1.5 lc rgb '%s'\n" $fin $fin $colour]
        append osc_lines [format "set label '%s self-oscillation x2: %.3f GHz' at %.6g, graph 0.06 rotate by 90 left offset -1,0 textcolor rgb '%s' font ',9'\n" \
            $c $fin $fin $colour]
    } else {
        append osc_lines [format "set label '%s: does not self-oscillate' at graph 0.02, graph %.3f left front textcolor rgb '%s'\n" \
            $c [expr {0.05 + 0.06 * $nosc}] $colour]
        incr nosc
    }
    incr i
}
set gp "# Written by flow/sim/sensitivity_plot.tcl from [join [lmap f $files {::wsd::sim::project_path $f}] {, }]\n"
append gp "set terminal pngcairo noenhanced size 1000,650 font 'sans,11'\n"
append gp "set output '[file tail $out]'\n"
append gp "set title '$cell: input sensitivity (sine clock, whetstone-div specification, §4)'\n"
append gp "set xlabel 'clock frequency (GHz)'\nset ylabel 'least amplitude per side (mV)'\n"
append gp "set grid\nset key top left box opaque\n"
append gp [format "set xrange \[0:%.6g\]\nset yrange \[0:%.6g\]\n" [expr {1.08 * $fmax_all}] [expr {1.35 * 1e3 * $hi}]]
append gp [format "set arrow from graph 0, first %.6g to graph 1, first %.6g nohead lw 2 dt 3 lc rgb '#555555'\n" [expr {1e3 * $hi}] [expr {1e3 * $hi}]]
append gp [format "set label '§4 amplitude %.0f mV per side' at graph 0.22, first %.6g offset 0,0.7 textcolor rgb '#555555'\n" [expr {1e3 * $hi}] [expr {1e3 * $hi}]]
append gp $osc_lines
append gp "plot [join $plots ", \\\n     "]\n"
write_file [file join $dir sensitivity.gp] $gp

set here [pwd]
cd $dir
set rc [catch {exec gnuplot sensitivity.gp 2>@1} msg]
cd $here
if {$rc} { die "gnuplot failed on [file join $dir sensitivity.gp]: $msg" }
if {[string trim $msg] ne ""} { die "gnuplot on [file join $dir sensitivity.gp] said: [string trim $msg]" }
if {![file exists $out] || [file size $out] == 0} { die "gnuplot wrote no $out" }
puts "sensitivity_plot: wrote $out"
