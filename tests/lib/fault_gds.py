"""Planted layout fault on a copy of a cell's GDS (whetstone-div specification, §9:
"a spacing cut below the rule"), for tests/faults.test. Never run on the product.

usage: $PYTHON_EXE fault_gds.py IN.gds OUT.gds TOPCELL GROUND_PORT GAP_UM

Reads IN.gds, adds one Metal1 (8/0) rectangle to TOPCELL and writes OUT.gds
(IN.gds is not changed). The rectangle is legal on its own and stands GAP_UM
below the bottom edge of the ground rail, chosen by a fixed rule:
  - the rail is the Metal1 shape (merged over the hierarchy) under the text
    GROUND_PORT on Metal1's text layer 8/25 in TOPCELL itself; its bottom
    edge is the first Metal1 edge straight below that text (below the rail,
    at the cell's edge, no device wiring comes near, where above it the
    source columns of a dense row rise from it);
  - the rectangle is BOX_W x BOX_H um: wider than M1.a (0.16 um), area above
    M1.d (0.09 um^2), and its run along the rail (BOX_W) under the 1.0 um
    parallel run of M1.e, so M1.b (0.18 um, SG13G2 Layout Rules §5.16) is the
    only Metal1 rule a gap below 0.18 um can break;
  - its x is the first, from the rail's left end in 0.005 um grid steps,
    where within NEAR um of it (NEAR = 0.60 um, M1.f, the largest Metal1
    spacing rule) Metal1 is exactly the rail above its bottom edge and
    nothing else.
Prints one line "fault_gds: ..." with the rectangle; exit 1 with
"fault_gds FAIL: ..." when any step is impossible, 2 on a usage error.
"""
import sys

import klayout.db as db

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
BOX_W = 0.40
BOX_H = 0.30
NEAR = 0.60
GRID = 0.005


def fail(msg):
    print(f"fault_gds FAIL: {msg}")
    sys.exit(1)


def main(argv):
    if len(argv) != 6:
        print(__doc__)
        sys.exit(2)
    src, dst, topname, port, gap_s = argv[1:]
    try:
        gap = float(gap_s)
    except ValueError:
        fail(f"gap '{gap_s}' is not a number")
    layout = db.Layout()
    try:
        layout.read(src)
    except RuntimeError as exc:
        fail(f"cannot read {src}: {exc}")
    top = layout.cell(topname)
    if top is None:
        fail(f"no cell {topname} in {src}")
    dbu = layout.dbu
    to_dbu = lambda v: int(round(v / dbu))
    m1_layer = layout.find_layer(*METAL1)
    txt_layer = layout.find_layer(*METAL1_TEXT)
    if m1_layer is None or txt_layer is None:
        fail(f"{src} has no Metal1 {METAL1} or no Metal1 text layer {METAL1_TEXT}")

    labels = sorted((s.text.x, s.text.y) for s in top.shapes(txt_layer).each()
                    if s.is_text() and s.text_string == port)
    if not labels:
        fail(f"no text '{port}' on {METAL1_TEXT[0]}/{METAL1_TEXT[1]} in cell {topname}")
    px, py = labels[0]

    metal = db.Region(top.begin_shapes_rec(m1_layer)).merged()
    here = db.Region(db.Box(px, py, px, py).enlarged(1))
    rail = metal.interacting(here)
    if rail.count() != 1:
        fail(f"{rail.count()} Metal1 shapes under the '{port}' text at ({px * dbu}, {py * dbu})")
    bbox = rail.bbox()
    # bottom edge straight below the text: the piece of the rail on the
    # vertical line through the text that contains the text
    column = (rail & db.Region(db.Box(px, bbox.bottom, px + 1, bbox.top))).merged().interacting(here)
    y_bot = column.bbox().bottom

    w, h, near, step = to_dbu(BOX_W), to_dbu(BOX_H), to_dbu(NEAR), to_dbu(GRID)
    y1 = y_bot - to_dbu(gap)
    strip = metal & db.Region(db.Box(bbox.left - near, y1 - h - near, bbox.right + near, y_bot + near))
    found = None
    for x in range(bbox.left, bbox.right - w + 1, step):
        box = db.Box(x, y1 - h, x + w, y1)
        probe = box.enlarged(near, near)
        expected = db.Region(db.Box(probe.left, y_bot, probe.right, probe.top))
        if ((strip & db.Region(probe)) ^ expected).is_empty():
            found = box
            break
    if found is None:
        fail(f"no place on the '{port}' rail (bottom edge y = {y_bot * dbu:.3f} um) with no other Metal1 "
             f"within {NEAR} um of a {BOX_W} x {BOX_H} um box {gap} um below it")
    top.shapes(m1_layer).insert(found)
    try:
        layout.write(dst)
    except RuntimeError as exc:
        fail(f"cannot write {dst}: {exc}")
    d = found.to_dtype(dbu)
    print(f"fault_gds: {topname}: Metal1 box {d.left:.3f} {d.bottom:.3f} {d.right:.3f} {d.top:.3f} um, "
          f"{gap:.3f} um below the bottom edge (y = {y_bot * dbu:.3f} um) of the {port} rail, written to {dst}")


if __name__ == "__main__":
    main(sys.argv)
