# wsd_fill_8: fill, 8 sites wide (whetstone-div specification, §3). Keeps the
# rails, the NWell and the pSD band continuous across a gap in a row. No
# device: the stated physical check stands in for LVS
# (flow/row/check_physical.py).

kind row_physical
behaviour {
    Fills 8 sites of a row: both rails, the NWell and the pSD band edge to
    edge. No device.
}

port VDD inout power
port VSS inout ground

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_fill_8
