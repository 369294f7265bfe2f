# Writes the fixtures of tests/row_sim.test (flow/sim/row_bench.tcl,
# row_lib.tcl, write_row_table.tcl), every one from this script:
#   netlists/*.spice   small hand-written netlists in the form of Magic's
#                      frame extraction (.subckt <cell>_frame, X devices,
#                      capacitors to every node and to `sub`):
#       inv_frame              an inverter for wsd_inv_1 (passes)
#       inv_as_buffer          a buffer written where the inverter is
#                              expected (its output does not follow the model)
#       inv_truncated          inv_frame cut off inside its .subckt
#       div2_frame             a TSPC divide-by-2 for rsx_div2 (passes)
#       div2_inverter          an inverter driven by CLK wired as rsx_div2
#       tiehi_frame, tielo_frame   tie cells (pass)
#       tiehi_085              a tie-high whose output sits at 0.85 x VDD
#       decap_frame            MOS capacitors (pass)
#       decap_resistor         the same with a 100 kOhm resistor VDD-VSS
#   cells/rsx_*/       descriptions and Verilog models of the test cells
#                      (divider, tie-high, tie-low, decap) that the tests
#                      copy into a sandbox copy of the project
#   models/wsd_inv_1_broken.v   the inverter model with a syntax error
#   lef/rsx_tap.lef    a LEF of one site, for the table of a cell without device
#   results/<bench>_<corner>.tcl   results of flow/sim/row_bench.tcl on the
#                      passing netlists above at each corner of
#                      row_sim_corners (config/limits.tcl), run in the
#                      sandbox build/tests/row_sim_fixtures; each gets a
#                      "note" key saying how it was made and its paths
#                      are made relative to the project root.
#
#   cd <project root> && PDK_ROOT=... tclsh tests/cases/row_sim/make_fixtures.tcl
# Needs ngspice, Icarus Verilog and the kit; under a minute on one core.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
namespace eval ::wsd { variable root }
set ::wsd::root $root
cd $root
set ::env(PDK) ihp-sg13g2
set cases [file join tests cases row_sim]
set tclsh [info nameofexecutable]

proc write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    puts "make_fixtures: wrote $path"
}

# ---------------------------------------------------------------- netlists
set net [file join $cases netlists]
set inv {* Hand-written fixture in the form of Magic's extraction of wsd_inv_1's frame.
.subckt wsd_inv_1_frame A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C0 VSS Y 0.15f
C1 VSS A 0.13f
C2 A Y 0.05f
C3 VSS VDD 0.08f
C4 VDD Y 0.21f
C5 Y sub 0.016f
C6 A sub 0.044f
C7 VDD sub 0.25f
.ends
}
write [file join $net inv_frame.spice] $inv
# A buffer: an inner inverter node n1 drives a second inverter onto Y.
write [file join $net inv_as_buffer.spice] {* Fixture: a buffer where wsd_inv_1 (an inverter) is expected.
.subckt wsd_inv_1_frame A Y VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 VSS Y 0.15f
C1 n1 sub 0.05f
.ends
}
# Cut after the first device: no capacitors, no .ends.
set lines [split $inv \n]
write [file join $net inv_truncated.spice] "[join [lrange $lines 0 2] \n]\n"

# TSPC divide-by-2 (Yuan-Svensson flip-flop with its data input fed from
# its inverted output qb): x = !qb while CLK is low, y evaluates to qb at
# the rising edge, qb = !y holds until the next one; Q = !qb.
set tspc {* Fixture: a TSPC divide-by-2 in the form of a frame extraction.
.subckt rsx_div2_frame CLK Q VDD VSS
XP1 na qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 x CLK na VDD sg13_lv_pmos w=1u l=0.13u
XN1 x qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 y x nb VSS sg13_lv_nmos w=1u l=0.13u
XN3 nb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4 qb CLK nc VSS sg13_lv_nmos w=1u l=0.13u
XN5 nc y VSS VSS sg13_lv_nmos w=1u l=0.13u
XP6 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 x VSS 0.2f
C1 y VSS 0.2f
C2 qb VSS 0.3f
C3 Q VSS 0.3f
C4 CLK sub 0.1f
C5 VDD sub 0.2f
.ends
}
write [file join $net div2_frame.spice] $tspc
write [file join $net div2_inverter.spice] {* Fixture: an inverter driven by CLK, wired as if it were rsx_div2.
.subckt rsx_div2_frame CLK Q VDD VSS
XP1 Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Q CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 Q VSS 0.3f
C1 CLK sub 0.1f
.ends
}
# Tie-high: a PMOS from VDD onto HI, its gate on a node an NMOS holds at VSS.
write [file join $net tiehi_frame.spice] {* Fixture: a tie-high cell in the form of a frame extraction.
.subckt rsx_tiehi_frame HI VDD VSS
XN0 g g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 HI g VDD VDD sg13_lv_pmos w=1u l=0.13u
C0 HI VSS 0.2f
C1 g sub 0.1f
.ends
}
# The same cell's output pulled to 0.85 x VDD: 15 kOhm from VDD and 85 kOhm
# to VSS in place of the PMOS (a device is kept, off: its gate on VSS).
write [file join $net tiehi_085.spice] {* Fixture: a tie-high whose output sits at 0.85 x VDD.
.subckt rsx_tiehi_frame HI VDD VSS
XN0 HI VSS VSS VSS sg13_lv_nmos w=0.15u l=1u
R0 VDD HI 15000
R1 HI VSS 85000
C0 HI VSS 0.2f
.ends
}
write [file join $net tielo_frame.spice] {* Fixture: a tie-low cell in the form of a frame extraction.
.subckt rsx_tielo_frame LO VDD VSS
XP0 g g VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0 LO g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 LO VSS 0.2f
C1 g sub 0.1f
.ends
}
set decap {* Fixture: a decap (MOS capacitors) in the form of a frame extraction.
.subckt rsx_decap_frame VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=2u l=1u
XP0 VDD VSS VDD VDD sg13_lv_pmos w=2u l=1u
C0 VDD VSS 0.5f
C1 VDD sub 0.3f
.ends
}
write [file join $net decap_frame.spice] $decap
write [file join $net decap_resistor.spice] [string map [list "C0 VDD VSS 0.5f\n" "C0 VDD VSS 0.5f\nR0 VDD VSS 100000\n" \
    "Fixture: a decap" "Fixture: a decap with a resistor VDD-VSS (a DC path)"] $decap]

# ---------------------------------------------------------------- test cells
proc cell {name description model} {
    global cases
    write [file join $cases cells $name cell.tcl] $description
    write [file join $cases cells $name $name.v] $model
}
cell rsx_div2 {# rsx_div2: test cell of tests/row_sim.test, a TSPC divide-by-2 (ports as
# wsd_tspc_div2's, §3).
kind row_logic
behaviour { Q toggles at each rising CLK edge. }
port CLK input signal
port Q   output signal
port VDD inout power
port VSS inout ground
rated_load 5e-15
device MP1 sg13_lv_pmos {na qb VDD VDD} {W 1 L 0.13 ng 1}
device MP2 sg13_lv_pmos {x CLK na VDD} {W 1 L 0.13 ng 1}
device MN1 sg13_lv_nmos {x qb VSS VSS} {W 0.5 L 0.13 ng 1}
device MP3 sg13_lv_pmos {y CLK VDD VDD} {W 1 L 0.13 ng 1}
device MN2 sg13_lv_nmos {y x nb VSS} {W 1 L 0.13 ng 1}
device MN3 sg13_lv_nmos {nb CLK VSS VSS} {W 1 L 0.13 ng 1}
device MP4 sg13_lv_pmos {qb y VDD VDD} {W 1 L 0.13 ng 1}
device MN4 sg13_lv_nmos {qb CLK nc VSS} {W 1 L 0.13 ng 1}
device MN5 sg13_lv_nmos {nc y VSS VSS} {W 1 L 0.13 ng 1}
device MP6 sg13_lv_pmos {Q qb VDD VDD} {W 1 L 0.13 ng 1}
device MN6 sg13_lv_nmos {Q qb VSS VSS} {W 0.5 L 0.13 ng 1}
} {// rsx_div2: test model of tests/row_sim.test (Q toggles at each rising CLK).
`timescale 1ps/1fs
module rsx_div2 (input wire CLK, output reg Q, inout wire VDD, inout wire VSS);
    always @(posedge CLK) Q <= ~Q;
endmodule
}
cell rsx_tiehi {# rsx_tiehi: test cell of tests/row_sim.test, a tie-high.
kind row_logic
behaviour { HI = 1. }
port HI  output signal
port VDD inout power
port VSS inout ground
device MN0 sg13_lv_nmos {g g VSS VSS} {W 0.5 L 0.13 ng 1}
device MP0 sg13_lv_pmos {HI g VDD VDD} {W 1 L 0.13 ng 1}
} {// rsx_tiehi: test model of tests/row_sim.test.
`timescale 1ps/1fs
module rsx_tiehi (output wire HI, inout wire VDD, inout wire VSS);
    assign HI = 1'b1;
endmodule
}
cell rsx_tielo {# rsx_tielo: test cell of tests/row_sim.test, a tie-low.
kind row_logic
behaviour { LO = 0. }
port LO  output signal
port VDD inout power
port VSS inout ground
device MP0 sg13_lv_pmos {g g VDD VDD} {W 1 L 0.13 ng 1}
device MN0 sg13_lv_nmos {LO g VSS VSS} {W 0.5 L 0.13 ng 1}
} {// rsx_tielo: test model of tests/row_sim.test.
`timescale 1ps/1fs
module rsx_tielo (output wire LO, inout wire VDD, inout wire VSS);
    assign LO = 1'b0;
endmodule
}
cell rsx_decap {# rsx_decap: test cell of tests/row_sim.test, a decap.
kind row_physical
behaviour { Capacitance between VDD and VSS. }
port VDD inout power
port VSS inout ground
device MN0 sg13_lv_nmos {VSS VDD VSS VSS} {W 2 L 1 ng 1}
device MP0 sg13_lv_pmos {VDD VSS VDD VDD} {W 2 L 1 ng 1}
} {// rsx_decap: test model of tests/row_sim.test (no logic).
`timescale 1ps/1fs
module rsx_decap (inout wire VDD, inout wire VSS);
endmodule
}

# ---------------------------------------------------------------- models, LEF
set f [open [file join cells wsd_inv_1 wsd_inv_1.v] r]; set v [read $f]; close $f
write [file join $cases models wsd_inv_1_broken.v] [string map [list "assign Y = ~A;" "assign Y = ~A"] $v]
write [file join $cases lef rsx_tap.lef] {VERSION 5.7 ;
MACRO rsx_tap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.360 ;
  SITE wsd_site ;
END rsx_tap
END LIBRARY
}
write [file join $cases cells rsx_tap cell.tcl] {# rsx_tap: test cell of tests/row_sim.test, no device.
kind row_physical
behaviour { No device. }
port VDD inout power
port VSS inout ground
}

# ---------------------------------------------------------------- results
source [file join $root tests lib sandbox.tcl]
source [file join $root config limits.tcl]
set box [::wsd::sandbox::copy row_sim_fixtures]
foreach c [glob -directory [file join $cases cells] *] { file copy -force $c [file join $box cells] }
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
foreach {bench cell netlist} {logic wsd_inv_1 inv_frame divider rsx_div2 div2_frame tie rsx_tiehi tiehi_frame
        decap rsx_decap decap_frame} {
    foreach corner [dict get $::wsd::limits row_sim_corners] {
        set run [file join $box runs $bench $corner]
        set nl [file join $net $netlist.spice]
        set args [list --cell $cell --netlist $nl --subckt ${cell}_frame --corner $corner --rundir $run]
        puts "make_fixtures: row_bench $bench $corner ..."
        exec $tclsh [file join $box flow sim row_bench.tcl] {*}$args
        set f [open [file join $run results.tcl] r]; set r [read $f]; close $f
        dict set r netlist [file join $net $netlist.spice]
        if {[string match cells/rsx_* [dict get $r model]] || [string match */cells/rsx_* [dict get $r model]]} {
            dict set r model [file join $cases cells $cell $cell.v]
        }
        # The note names the run folder relative to the project root: no
        # machine path in a committed fixture.
        set rel [lmap a $args { expr {[string first $root/ $a] == 0 ? [string range $a [string length $root/] end] : $a} }]
        set note "results of flow/sim/row_bench.tcl [join $rel] (a sandbox copy of the project with the test cells of $cases/cells), run $date by tclsh $cases/make_fixtures.tcl; netlist and model made relative to the project root"
        set out [file join $cases results ${bench}_$corner.tcl]
        file mkdir [file dirname $out]
        set f [open $out w]
        puts $f [list note $note]
        dict for {k v} $r { puts $f [list $k $v] }
        close $f
        puts "make_fixtures: wrote $out"
    }
}
