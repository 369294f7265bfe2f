# wsd_tiehi: tie-high cell (whetstone-div specification, §3). HI is pulled
# to VDD by a PMOS whose gate is held low by a diode-connected NMOS, so no
# gate of the cell sees a supply directly (a gate oxide on a rail is what
# ESD practice keeps out of tie cells). The devices below are the cell's
# schematic, written from the circuit; the CDL is written from them
# (flow/cell/write_cdl.tcl), never from the layout.

kind row_physical
behaviour {
    HI = 1: HI tied to VDD through a PMOS whose gate node (internal net G)
    is held at VSS by a diode-connected NMOS.
}

port HI  output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

# The diode only holds G low (it carries leakage only): a narrow finger.
# The pull-up fills the PMOS band, the strongest hold on HI.
device MMN sg13_lv_nmos {G G VSS VSS} {W 0.42 L 0.13 ng 1}
device MMP sg13_lv_pmos {HI G VDD VDD} {W 1.245 L 0.13 ng 1}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_tiehi
