# Extract CELL.mag in the current folder (its own Magic process).
#   WSD_EXTRACT=lvs : CELL_lvs.spice, devices and connectivity, for netgen
#   WSD_EXTRACT=pex : CELL_pex.spice, flat, with parasitic capacitance to
#                     every node (cthresh 0), for the benches (§8.3)
set cell $::env(WSD_CELL)
set mode $::env(WSD_EXTRACT)
load $cell -silent
select top cell
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
switch -- $mode {
    lvs { ext2spice lvs }
    pex { ext2spice cthresh 0 }
    default { puts stderr "extract.tcl: unknown WSD_EXTRACT '$mode'"; quit -noprompt; exit 1 }
}
ext2spice -p . -o ${cell}_${mode}.spice
quit -noprompt
