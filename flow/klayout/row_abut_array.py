"""The row library's abutment array (whetstone-div specification, §3 and
§8.1): every ordered pair of row cells side by side between two tap cells,
and rows stacked so that each is flipped against the one below and shares
its rail; the kit's DRC then runs on it (make row-abut).

Row i holds the pairs of the i-th given cell A with every given cell B, in
the given order:  TAP A B1 TAP A B2 TAP ... A Bn TAP.  Row i sits at
y = i x height; odd rows are mirrored about x, so the VDD rail of row 0 is
row 1's VDD rail, row 1's VSS rail is row 2's, and so on. Every cell's
width and height are its DigiBnd (16/0) box (flow/klayout/add_digibnd.py
puts it over the cell's frame); instances keep the array hierarchical.

Each pair stands between two taps, so tap to tap (left edge to left edge)
is tap + A + B; that must not exceed the row template's tap_pitch_max
(config/row_template.tcl, LU.a/LU.b), or the array would test a placement
the library forbids. Height and site width are checked against the
template too, so the array is built on the same row the cells claim.

usage: $PYTHON_EXE row_abut_array.py OUT.gds TOP TAPCELL GDS:CELL [GDS:CELL ...]
TAPCELL must be one of the given cells. Exit 1 naming the problem.
"""
import os
import subprocess
import sys

import klayout.db as db

DIGIBND = (16, 0)
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
TEMPLATE = os.path.join(ROOT, "config", "row_template.tcl")


def fail(msg):
    sys.exit(f"row_abut_array: FAIL: {msg}")


def template_values(names):
    """Values of the row template, read by tclsh from the one template file."""
    script = f"source {{{TEMPLATE}}}\n" + "".join(f"puts [::wsd::row::value {n}]\n" for n in names)
    try:
        out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=False)
    except OSError as e:
        fail(f"cannot run tclsh to read the row template: {e}")
    if out.returncode != 0:
        fail(f"the row template {TEMPLATE} did not load: {out.stderr.strip()}")
    vals = out.stdout.split()
    if len(vals) != len(names):
        fail(f"the row template gave {vals} for {names}")
    return dict(zip(names, (float(v) for v in vals)))


def load_cells(layout, parts):
    """Copy each GDS:CELL into LAYOUT; returns {name: (cell, digibnd box)} in order."""
    cells = {}
    for part in parts:
        gds, _, name = part.rpartition(":")
        if not gds or not name:
            fail(f"'{part}' is not GDS:CELL")
        if name in cells:
            fail(f"cell {name} given twice")
        if not os.path.isfile(gds):
            fail(f"GDS of {name} not found: {gds}")
        piece = db.Layout()
        try:
            piece.read(gds)
        except RuntimeError as e:
            fail(f"cannot read {gds}: {e}")
        if abs(piece.dbu - layout.dbu) > 1e-12:
            fail(f"{gds}: database unit {piece.dbu} um, the array's is {layout.dbu} um")
        src = piece.cell(name)
        if src is None:
            fail(f"no cell {name} in {gds}")
        bnd = src.bbox_per_layer(piece.layer(*DIGIBND))
        if bnd.empty():
            fail(f"{name} in {gds} has no DigiBnd 16/0 (not a finished row cell)")
        if layout.has_cell(name):
            fail(f"{name} is already a sub-cell of an earlier GDS: two cells of one name")
        target = layout.create_cell(name)
        target.copy_tree(src)
        cells[name] = (target, bnd)
    return cells


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    out, top_name, tap_name, parts = argv[1], argv[2], argv[3], argv[4:]
    t = template_values(["height", "site_width", "tap_pitch_max"])
    layout = db.Layout()
    layout.dbu = 0.001
    dbu = layout.dbu
    cells = load_cells(layout, parts)
    if tap_name not in cells:
        fail(f"the tap cell {tap_name} is not among the given cells ({', '.join(cells)})")

    height = round(t["height"] / dbu)
    site = round(t["site_width"] / dbu)
    pitch_max = round(t["tap_pitch_max"] / dbu)
    for name, (_, bnd) in cells.items():
        if bnd.height() != height:
            fail(f"{name}: DigiBnd height {bnd.height() * dbu:.3f} um, the row's is {height * dbu:.3f} um")
        if bnd.width() % site:
            fail(f"{name}: DigiBnd width {bnd.width() * dbu:.3f} um is not a whole number of {site * dbu:.3f} um sites")

    top = layout.create_cell(top_name)
    tap, tap_bnd = cells[tap_name]
    names = list(cells)
    widest = 0
    for i, a in enumerate(names):
        # Odd rows mirrored about x and moved up by a row: the shared rail is
        # the boundary between them.
        flip = i % 2 == 1
        y = (i + 1) * height if flip else i * height
        x = 0

        def place(name):
            nonlocal x
            cell, bnd = cells[name]
            if flip:
                trans = db.Trans(db.Trans.M0, x - bnd.left, y + bnd.bottom)
            else:
                trans = db.Trans(0, False, x - bnd.left, y - bnd.bottom)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += bnd.width()

        place(tap_name)
        for b in names:
            span = tap_bnd.width() + cells[a][1].width() + cells[b][1].width()
            if span > pitch_max:
                fail(f"row {i}: {tap_name} {a} {b} spans {span * dbu:.3f} um tap to tap, "
                     f"more than the template's tap_pitch_max {pitch_max * dbu:.3f} um")
            widest = max(widest, span)
            place(a)
            place(b)
            place(tap_name)
        print(f"row_abut_array: row {i}{' (flipped)' if flip else ''}: {tap_name} {a} <each cell> {tap_name}, "
              f"{x * dbu:.3f} um")
    layout.write(out)
    print(f"row_abut_array: {top_name}: {len(names)} rows of {len(names)} pairs, "
          f"widest tap to tap {widest * dbu:.3f} um (tap_pitch_max {pitch_max * dbu:.3f} um), wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
