# Extracts gt_nmos.mag for netgen LVS (tests/gates.test); own Magic process.
load gt_nmos
extract all
ext2spice lvs
ext2spice -p . -o gt_nmos_ext.spice
quit -noprompt
