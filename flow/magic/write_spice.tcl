# Extract the loaded top cell and write its flat netlist TOP_<mode>.spice in
# the current folder (sourced by flow/magic/extract.tcl and extract_gds.tcl):
#   lvs : devices and connectivity, for netgen
#   pex : with parasitic capacitance to every node (cthresh 0), for the benches (§8.3)
proc wsd_write_spice {top mode} {
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    switch -- $mode {
        lvs { ext2spice lvs }
        pex { ext2spice cthresh 0 }
        default { puts stderr "write_spice.tcl: unknown extraction mode '$mode'"; quit -noprompt; exit 1 }
    }
    ext2spice -p . -o ${top}_${mode}.spice
}
