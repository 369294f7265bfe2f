# wsd_buf_2: buffer, drive 2 (whetstone-div specification, §3): an
# inverter of wsd_inv_1's size into a two-finger inverter (wsd_inv_2's).
# The devices below are the cell's schematic, written from the circuit; the CDL is
# written from them (flow/cell/write_cdl.tcl), never from the layout.

kind row_logic
behaviour {
    X = A.
}

port A   input  signal
port X   output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

# AN: the first stage's output. W is the total over the fingers (ng).
device MMN0 sg13_lv_nmos {AN A VSS VSS} {W 0.74 L 0.13 ng 1}
device MMP0 sg13_lv_pmos {AN A VDD VDD} {W 1.12 L 0.13 ng 1}
device MMN1 sg13_lv_nmos {X AN VSS VSS} {W 1.48 L 0.13 ng 2}
device MMP1 sg13_lv_pmos {X AN VDD VDD} {W 2.24 L 0.13 ng 2}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_buf_2
