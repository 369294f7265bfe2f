# Extract the loaded top cell and write its flat netlist TOP_<mode>.spice in
# the current folder (sourced by flow/magic/extract.tcl and extract_gds.tcl):
#   lvs : devices and connectivity, for netgen
#   pex : with parasitic capacitance to every node (cthresh 0), for the benches (§8.3)
# For the benches (pex) the top cell is flattened first when it holds
# instances: a hierarchical extraction with parasitics lumps a diffusion
# that two instances share, or that meets the parent's wiring, onto one
# device and writes as=0 ad=0 ps=0 pd=0 on the others (measured on the SCL
# divide-by-2: 18 of its 40 devices), and the kit's MOS models take a zero
# area as "not given" and add their default on top, so a junction would
# count twice (whetstone-div specification, §4, version 3). The LVS
# netlist keeps the hierarchy netgen matches against the schematic's
# sub-cells (its devices carry their areas too). flow/magic/check_junctions.tcl
# gates every netlist written here.
proc wsd_write_spice {top mode} {
    if {$mode eq "pex" && [llength [cellname list children $top]]} {
        flatten ${top}__wsd_flat
        load ${top}__wsd_flat
        cellname delete $top
        cellname rename ${top}__wsd_flat $top
        select top cell
    }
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
