"""Test inputs of the physical check (flow/row/check_physical.py,
tests/physical.test): a row cell without a device drawn straight into GDS
from the row template, clean or with one planted fault. Never run on the
product.

usage: $PYTHON_EXE make_case.py OUT.gds CELL SITES CASE

CELL names the description the check reads (its ports); SITES is the
width. CASE is "clean" (a fill: rails with pins, NWell and the pSD band),
"ties" (a tap: substrate and NWell ties strapped to their rails, the pSD
band only as stubs at the edges) or one fault of FAULTS below, each on the
clean fill or, where it says so, on the tap. Every value comes from the
row template through the check's own reader; offsets past a limit are one
grid step (0.005 um).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow", "row"))
import check_physical as cp  # noqa: E402

NAMES = cp.TEMPLATE + ("ptie_inset", "ptie_top", "ntie_inset", "ntie_bottom", "ntie_top", "tap_psd_stub")
GRID = 0.005
CONT, M1_ENDCAP, PSD_ENC_PTIE = 0.16, 0.05, 0.03  # Cnt.a, M1.c1, pSD.c1 (flow/magic/rules.tcl)
GATPOLY, METAL2 = (5, 0), (10, 0)

# CASE: (drawn on, what the fault does)
FAULTS = {
    "gatpoly": ("fill", "a GatPoly box in the middle of the cell"),
    "metal2": ("fill", "a Metal2 box in the middle of the cell"),
    "diode": ("fill", "an N+ Activ off the NWell and off pSD (a diode), strapped to the ground rail"),
    "tie_no_cont": ("tap", "the substrate tie's Cont removed"),
    "tie_unstrapped": ("tap", "the substrate tie's Metal1 cut short of the ground rail"),
    "tie_wrong_rail": ("tap", "the substrate tie strapped to the power rail instead"),
    "cont_off_tie": ("fill", "a Cont under Metal1 with no Activ"),
    "ntie_at_edge_activ": ("fill", "an NWell tie (no pSD band) exactly edge_activ off the left edge"),
    "ntie_past_edge_activ": ("fill", "that NWell tie one grid step nearer the left edge"),
    "rail_gap_ground": ("fill", "the ground rail cut by one grid step in the middle"),
    "rail_gap_power": ("fill", "the power rail cut by one grid step in the middle"),
    "rail_short_right": ("fill", "the ground rail one grid step short of the right edge"),
    "rail_narrow": ("fill", "the power rail one grid step narrower (inner edge)"),
    "rail_wide": ("fill", "the ground rail one grid step wider (inner edge)"),
    "rails_joined": ("fill", "a Metal1 column joining the rails"),
    "m1_at_edge_m1": ("fill", "a Metal1 box exactly edge_m1 off the left edge"),
    "m1_past_edge_m1": ("fill", "that Metal1 box one grid step nearer the left edge"),
    "nwell_short": ("fill", "the NWell one grid step short of the right edge"),
    "nwell_low": ("fill", "the NWell's bottom one grid step low"),
    "psd_notch": ("fill", "the pSD band one grid step off the left edge"),
    "pin_on_rail_edge": ("fill", "the power text on the rail's inner edge"),
    "pin_off_rail": ("fill", "the power text one grid step below its rail"),
    "pins_swapped": ("fill", "the power and ground texts on each other's rails"),
    "pin_missing": ("fill", "the ground text removed"),
    "pin_extra": ("fill", "a text A on a Metal1 landing"),
    "pin_shape_missing": ("fill", "the power rail's pin shape (8/2) removed"),
    "digibnd_missing": ("fill", "no DigiBnd"),
    "width_off_sites": ("fill", "everything one grid step wider than whole sites"),
    "outside_frame": ("fill", "a Metal1 box one grid step left of the frame"),
}


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    out, cell, sites, case = argv[1], argv[2], int(argv[3]), argv[4]
    if case not in ("clean", "ties") and case not in FAULTS:
        sys.exit(f"make_case: unknown case {case} (clean, ties, {', '.join(FAULTS)})")
    tv, ports, _ = cp.read_description(cell, cp.Verdict(cell), NAMES)
    power = [p for p, use in ports if use == "power"][0]
    ground = [p for p, use in ports if use == "ground"][0]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    d = lambda x: int(round(x / layout.dbu))

    def put(lp, x0, y0, x1, y1):
        top.shapes(layout.layer(*lp)).insert(db.Box(d(x0), d(y0), d(x1), d(y1)))

    def text(name, x, y):
        top.shapes(layout.layer(*cp.METAL1_TEXT)).insert(db.Text(name, db.Trans(d(x), d(y))))

    base = FAULTS[case][0] if case in FAULTS else ("tap" if case == "ties" else "fill")
    g = GRID
    w = sites * tv["site_width"] + (g if case == "width_off_sites" else 0)
    h, r = tv["height"], tv["rail_width"] / 2
    # rails: ground at y = 0, power at y = h
    gy0, gy1 = -r, r + (g if case == "rail_wide" else 0)
    py0, py1 = h - r + (g if case == "rail_narrow" else 0), h + r
    gx1 = w - (g if case == "rail_short_right" else 0)
    if case == "rail_gap_ground":
        put(cp.METAL1, 0, gy0, w / 2, gy1)
        put(cp.METAL1, w / 2 + g, gy0, w, gy1)
    else:
        put(cp.METAL1, 0, gy0, gx1, gy1)
    if case == "rail_gap_power":
        put(cp.METAL1, 0, py0, w / 2, py1)
        put(cp.METAL1, w / 2 + g, py0, w, py1)
    else:
        put(cp.METAL1, 0, py0, w, py1)
    put(cp.METAL1_PIN, 0, gy0, gx1, gy1)
    if case != "pin_shape_missing":
        put(cp.METAL1_PIN, 0, py0, w, py1)
    texts = {ground: (w / 2, 0.0), power: (w / 2, h)}
    if case == "pin_on_rail_edge":
        texts[power] = (w / 2, py0)
    if case == "pin_off_rail":
        texts[power] = (w / 2, py0 - g)
    if case == "pins_swapped":
        texts = {ground: texts[power], power: texts[ground]}
    if case == "pin_missing":
        del texts[ground]
    for name, (x, y) in texts.items():
        text(name, x, y)
    if case == "pin_extra":
        put(cp.METAL1, w / 2 - 0.145, 1.155, w / 2 + 0.145, 1.365)
        text("A", w / 2, 1.26)
    # wells
    put(cp.NWELL, 0, tv["nwell_bottom"] - (g if case == "nwell_low" else 0),
        w - (g if case == "nwell_short" else 0), tv["nwell_top"])
    if base == "tap" or case.startswith("ntie_"):
        s = tv["tap_psd_stub"]
        if base == "tap":
            put(cp.PSD, 0, tv["psd_bottom"], s, tv["psd_top"])
            put(cp.PSD, w - s, tv["psd_bottom"], w, tv["psd_top"])
    else:
        put(cp.PSD, g if case == "psd_notch" else 0, tv["psd_bottom"], w, tv["psd_top"])
    if case not in ("digibnd_missing",):
        put(cp.DIGIBND, 0, 0, w, h)
    put(cp.BOUNDARY, 0, 0, w, h)

    xc = w / 2
    c = CONT / 2
    if base == "tap":
        # substrate tie under the ground rail, NWell tie under the power rail
        pi = tv["ptie_inset"]
        put(cp.ACTIV, pi, pi, w - pi, tv["ptie_top"])
        put(cp.PSD, pi - PSD_ENC_PTIE, pi - PSD_ENC_PTIE, w - pi + PSD_ENC_PTIE, tv["ptie_top"] + PSD_ENC_PTIE)
        cy = (pi + tv["ptie_top"]) / 2
        if case != "tie_no_cont":
            put(cp.CONT, xc - c, cy - c, xc + c, cy + c)
        if case == "tie_wrong_rail":
            put(cp.METAL1, xc - c, cy - c - M1_ENDCAP, xc + c, h)
        elif case == "tie_unstrapped":
            put(cp.METAL1, xc - c, cy - c - M1_ENDCAP, xc + c, cy + c + M1_ENDCAP)
        else:
            put(cp.METAL1, xc - c, 0, xc + c, cy + c + M1_ENDCAP)
        ni = tv["ntie_inset"]
        put(cp.ACTIV, ni, tv["ntie_bottom"], w - ni, tv["ntie_top"])
        ny = (tv["ntie_bottom"] + tv["ntie_top"]) / 2
        put(cp.CONT, xc - c, ny - c, xc + c, ny + c)
        put(cp.METAL1, xc - c, ny - c - M1_ENDCAP, xc + c, h)
    if case.startswith("ntie_"):
        x0 = tv["edge_activ"] - (g if case == "ntie_past_edge_activ" else 0)
        put(cp.ACTIV, x0, tv["ntie_bottom"], x0 + 0.30, tv["ntie_top"])
        ny = (tv["ntie_bottom"] + tv["ntie_top"]) / 2
        put(cp.CONT, x0 + 0.07, ny - c, x0 + 0.07 + CONT, ny + c)
        put(cp.METAL1, x0 + 0.07, ny - c - M1_ENDCAP, x0 + 0.07 + CONT, h)
    if case == "gatpoly":
        put(GATPOLY, xc - 0.065, 0.5, xc + 0.065, 1.0)
    if case == "metal2":
        put(METAL2, xc - 0.1, 1.0, xc + 0.1, 2.0)
    if case == "diode":
        put(cp.ACTIV, xc - 0.2, 0.3, xc + 0.2, 0.9)
        put(cp.CONT, xc - c, 0.6 - c, xc + c, 0.6 + c)
        put(cp.METAL1, xc - c, 0, xc + c, 0.6 + c + M1_ENDCAP)
    if case == "cont_off_tie":
        put(cp.CONT, xc - c, 1.26 - c, xc + c, 1.26 + c)
        put(cp.METAL1, xc - c - M1_ENDCAP, 1.26 - 0.15, xc + c + M1_ENDCAP, 1.26 + 0.15)
    if case == "rails_joined":
        put(cp.METAL1, xc - 0.08, 0, xc + 0.08, h)
    if case in ("m1_at_edge_m1", "m1_past_edge_m1"):
        x0 = tv["edge_m1"] - (g if case == "m1_past_edge_m1" else 0)
        put(cp.METAL1, x0, 1.1, x0 + 0.30, 1.4)
    if case == "outside_frame":
        put(cp.METAL1, -g, 1.1, 0.30, 1.4)
    layout.write(out)
    print(f"make_case: {cell} {sites} sites, {case}: "
          f"{FAULTS[case][1] if case in FAULTS else 'no fault'}, written to {out}")


if __name__ == "__main__":
    main(sys.argv)
