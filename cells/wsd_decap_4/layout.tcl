# wsd_decap_4 layout generator (Magic Tcl), whetstone-div specification, §3.
# Four sites of MOS capacitor, the two devices cross-coupled so that no
# gate sits on a rail: the NMOS gate (net NA) is the PMOS drain, the PMOS
# gate (net NB) the NMOS drain.
#
# ::wsd::rowdraw::decap (flow/magic/row.tcl), shared with wsd_decap_8,
# draws SITES sites with NF fingers per device:
#   - NF + 1 contact columns across both strips, a finger between each
#     two; even columns NB (NMOS) over VDD (PMOS), odd columns VSS (NMOS)
#     under NA (PMOS). The gates fill the width, the fingers equal.
#   - Both gate-contact rows lie between the bands, the NMOS gates' (NA)
#     Cnt.e above their strip, the PMOS gates' (NB) Cnt.e below theirs,
#     their poly Gat.b apart: the strips give up that height to the gap
#     (split evenly between the two bands).
#   - Each NB column rises to the NB row, each NA column comes down to
#     the NA row; each row is cut where the other net's columns cross it
#     and joined through its device's GatPoly instead. The rail columns
#     next to the rows stop M1.b short of them.
# Why fingers: each gate charges through the other device's channel, a
# resistance that grows with L as the capacitance does, so the corner
# frequency falls as 1/L^2. One 1.07 um gate in four sites gave 24.6 fF
# at 10 MHz but 9.3 fF at 1 GHz (typ; 5.9 fF slow); two 0.345 um fingers
# give 17.0 fF and 16.4 fF (15.1 fF slow): more capacitance at the GHz
# clocks the rows carry. Two is the most that fit in four sites (each
# finger holds its NA and NB cuts M1.b from the other net's column).

namespace eval wsd_decap_4 {
    variable fingers 2  ;# the most that fit (see above)
}

proc wsd_decap_4::draw {p} {
    set r [::wsd::rowdraw::decap 4 $::wsd_decap_4::fingers]
    puts "wsd_decap_4: devices W n [dict get $r wn] p [dict get $r wp], L [dict get $r l] (um)"
    return [dict remove $r wn wp l]
}
