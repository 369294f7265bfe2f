# wsd_tap: the row's tie cell (whetstone-div specification, §3). A
# substrate tie under VSS and an NWell tie under VDD; every other row cell
# is tapless and legal only between taps at most tap_pitch_max apart
# (config/row_template.tcl, LU.a/LU.b).

kind row_physical
behaviour {
    Ties the substrate to VSS and the NWell to VDD. No device.
}

port VDD inout power
port VSS inout ground

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell {} "the kit has no tap cell: its cells tie the wells inside"
