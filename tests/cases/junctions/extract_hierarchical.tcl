# The extraction as the flow wrote it before the junction gate (tests of
# flow/magic/check_junctions.tcl): the loaded top cell WSD_CELL extracted
# with its instances kept, then written flat with parasitics, without
# flattening the layout first. Magic then lumps a diffusion shared across
# instances onto one device and writes zero areas on the others. Run in a
# folder holding the cell's .mag files; writes WSD_CELL_hier_pex.spice.
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p . -o ${cell}_hier_pex.spice
quit -noprompt
