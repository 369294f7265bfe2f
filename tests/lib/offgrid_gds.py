"""Planted layout fault on a copy of a cell's GDS for tests/gates.test: one
Metal1 (8/0) box whose edges lie off the kit's 5 nm grid, the shape of the
case c-drc-options (tests/fixtures/c-drc-options: a box 0.501 um square with
its corner 0.002 um off the grid). Never run on the product.

usage: $PYTHON_EXE offgrid_gds.py IN.gds OUT.gds TOPCELL

The box stands 2 um to the right of TOPCELL's bounding box (clear of every
other shape by more than any Metal1 spacing rule), its lower left corner at
(right + 2.002, bottom + 1.002) um, 0.501 um wide and high, so every edge is
off the grid and nothing else of Metal1's rules is near its limit (M1.a
0.16 um, M1.d 0.09 um^2). The layout is written at 1 nm database units, as
the kit's GDS is, so the off-grid edges survive. Prints "offgrid_gds: ...";
exit 1 naming what failed, 2 on a usage error.
"""
import sys

import klayout.db as db

METAL1 = (8, 0)


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    src, out, top = argv
    layout = db.Layout()
    try:
        layout.read(src)
    except Exception as exc:  # klayout raises RuntimeError on a bad stream
        print(f"offgrid_gds FAIL: cannot read {src}: {exc}")
        return 1
    cell = layout.cell(top)
    if cell is None:
        print(f"offgrid_gds FAIL: {src} has no cell {top}")
        return 1
    if abs(layout.dbu - 0.001) > 1e-12:
        print(f"offgrid_gds FAIL: {src} has database unit {layout.dbu} um, not 0.001")
        return 1
    box = cell.dbbox()
    x0 = box.right + 2.002
    y0 = box.bottom + 1.002
    layer = layout.layer(*METAL1)
    cell.shapes(layer).insert(db.DBox(x0, y0, x0 + 0.501, y0 + 0.501))
    layout.write(out)
    print(f"offgrid_gds: {top}: Metal1 box {x0:.3f} {y0:.3f} {x0 + 0.501:.3f} {y0 + 0.501:.3f} um, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
