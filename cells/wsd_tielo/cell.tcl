# wsd_tielo: tie-low cell (whetstone-div specification, §3). LO is pulled
# to VSS by an NMOS whose gate is held high by a diode-connected PMOS, so
# no gate of the cell sees a supply directly (a gate oxide on a rail is
# what ESD practice keeps out of tie cells). The devices below are the
# cell's schematic, written from the circuit; the CDL is written from them
# (flow/cell/write_cdl.tcl), never from the layout.

kind row_physical
behaviour {
    LO = 0: LO tied to VSS through an NMOS whose gate node (internal net G)
    is held at VDD by a diode-connected PMOS.
}

port LO  output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

# The diode only holds G high (it carries leakage only): a narrow finger.
# The pull-down fills the NMOS band, the strongest hold on LO.
device MMN sg13_lv_nmos {LO G VSS VSS} {W 0.77 L 0.13 ng 1}
device MMP sg13_lv_pmos {G G VDD VDD} {W 0.42 L 0.13 ng 1}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_tielo
