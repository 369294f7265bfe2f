# wsd_and2_1: two-input AND, drive 1 (whetstone-div specification, §3): a
# NAND2 (series NMOS, parallel PMOS) into an inverter of wsd_inv_1's size.
# The devices below are the cell's schematic, written from the circuit; the CDL is
# written from them (flow/cell/write_cdl.tcl), never from the layout.

kind row_logic
behaviour {
    X = A and B.
}

port A   input  signal
port B   input  signal
port X   output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

# N1: the NAND's output; NS: the node between the series NMOS.
device MMNA sg13_lv_nmos {N1 A NS VSS} {W 0.74 L 0.13 ng 1}
device MMNB sg13_lv_nmos {NS B VSS VSS} {W 0.74 L 0.13 ng 1}
device MMPA sg13_lv_pmos {N1 A VDD VDD} {W 1.12 L 0.13 ng 1}
device MMPB sg13_lv_pmos {N1 B VDD VDD} {W 1.12 L 0.13 ng 1}
device MMNX sg13_lv_nmos {X N1 VSS VSS} {W 0.74 L 0.13 ng 1}
device MMPX sg13_lv_pmos {X N1 VDD VDD} {W 1.12 L 0.13 ng 1}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_and2_1
