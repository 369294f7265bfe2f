# The reference extraction of the parasitics gate (whetstone-div
# specification, §8.3: the benches run on the extraction with parasitics).
# It reads the same layout as the flow's pex extraction and extracts it
# again with every parasitic capacitor; flow/sim/compare_parasitics.tcl
# then holds the bench netlist against it. Deliberately self-contained: it
# sources neither flow/magic/write_spice.tcl nor extract*.tcl, so a fault
# in the flow's extraction settings cannot reach the reference too. Run as
#   magic -dnull -noconsole -rcfile <kit magicrc> flow/magic/reference_pex.tcl
# in the run folder, with env
#   WSD_GDS, WSD_TOP   a row cell: the GDS its extraction reads (the frame)
#                      and that GDS's top cell
#   WSD_CELL           otherwise: CELL.mag and its sub-cells' .mag files,
#                      copied into the run folder
# Writes reference.spice in the current folder: flat, every capacitor.

# Exit status 1 (quit -noprompt would end Magic with 0 first).
proc reference_fail {msg} {
    puts stderr "reference_pex: $msg"
    exit 1
}

if {[info exists ::env(WSD_GDS)]} {
    if {![info exists ::env(WSD_TOP)]} { reference_fail "WSD_GDS given without WSD_TOP" }
    set top $::env(WSD_TOP)
    # gds read and load report a missing or garbled file without an error:
    # a missing file is asked here, a garbled one ends without the top cell
    # (load would make an empty cell of a name the GDS lacks).
    if {![file readable $::env(WSD_GDS)]} { reference_fail "no readable GDS $::env(WSD_GDS)" }
    gds read $::env(WSD_GDS)
    if {[lsearch -exact [cellname list allcells] $top] < 0} { reference_fail "$::env(WSD_GDS) holds no cell $top" }
} elseif {[info exists ::env(WSD_CELL)]} {
    set top $::env(WSD_CELL)
    if {![file exists $top.mag]} { reference_fail "no $top.mag in [pwd]" }
} else {
    reference_fail "set WSD_GDS and WSD_TOP (a row cell's GDS) or WSD_CELL (a .mag in the run folder)"
}
load $top -silent
select top cell

# A flat copy of the top cell, whatever hierarchy the layout holds: every
# device and capacitor of the sub-cells comes out in one netlist, named as
# the flow's flat extraction names them.
set flat wsd_reference_flat
flatten $flat
load $flat
select top cell

extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p . -o reference.spice
# A layout that read as nothing (a garbled .mag loads as an empty cell)
# extracts no device: that is no reference.
if {[catch {open reference.spice r} chan]} { reference_fail "Magic wrote no reference.spice for $top" }
set text [read $chan]
close $chan
if {![regexp -line {^[XM]\S*\s} $text]} { reference_fail "the extraction of $top holds no device: the layout did not read" }
quit -noprompt
