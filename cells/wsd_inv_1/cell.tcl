# wsd_inv_1: inverter, drive 1 (whetstone-div specification, §3). The
# devices below are the cell's schematic, written from the circuit; the CDL is
# written from them (flow/cell/write_cdl.tcl), never from the layout.

kind row_logic
behaviour {
    Y = not A.
}

port A   input  signal
port Y   output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

device MMN sg13_lv_nmos {Y A VSS VSS} {W 0.74 L 0.13 ng 1}
device MMP sg13_lv_pmos {Y A VDD VDD} {W 1.12 L 0.13 ng 1}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_inv_1
