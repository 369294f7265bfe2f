# Extract CELL.mag in the current folder (its own Magic process).
#   WSD_EXTRACT=lvs : CELL_lvs.spice, devices and connectivity, for netgen
#   WSD_EXTRACT=pex : CELL_pex.spice, flat, with parasitic capacitance to
#                     every node (cthresh 0), for the benches (§8.3)
set cell $::env(WSD_CELL)
set mode $::env(WSD_EXTRACT)
load $cell -silent
select top cell
source [file join [file dirname [info script]] write_spice.tcl]
wsd_write_spice $cell $mode
quit -noprompt
