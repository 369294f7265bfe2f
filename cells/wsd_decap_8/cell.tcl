# wsd_decap_8: decoupling capacitor, 7 sites (whetstone-div specification,
# §3). Two MOS capacitors between VDD and VSS, cross-coupled so that no
# gate sits on a rail: the PMOS holds the NMOS gate (NA) at VDD through its
# channel and the NMOS holds the PMOS gate (NB) at VSS through its channel,
# as the tie cells hold their gates. A gate oxide short then meets a
# channel in series instead of shorting the rails, and an ESD event on a
# rail reaches no gate directly. The gates fill the width of the bands;
# they are cut into fingers because each gate charges through the other
# device's channel: that resistance grows with L and the capacitance with
# L, so the corner frequency falls as 1/L^2. Fingers trade some gate area
# for capacitance that holds at the GHz clocks it decouples
# (cells/wsd_decap_4/layout.tcl).
# The devices below are the cell's schematic, written from the circuit; the CDL is
# written from them (flow/cell/write_cdl.tcl), never from the layout.

kind row_physical
behaviour {
    Decoupling capacitance between VDD and VSS, no DC path: an NMOS (gate
    NA, channel on VSS) and a PMOS (gate NB, channel on VDD), the PMOS
    drain driving NA high and the NMOS drain driving NB low.
}

port VDD inout power
port VSS inout ground

# W is the total over the fingers (ng); L each finger's.
device MMN sg13_lv_nmos {NB NA VSS VSS} {W 2.48 L 0.34 ng 4}
device MMP sg13_lv_pmos {NA NB VDD VDD} {W 4.38 L 0.34 ng 4}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_decap_8
