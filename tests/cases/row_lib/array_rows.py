"""The rows of an abutment array as tests/row_lib.test reads them: each
instance of TOP with the box of its cell's DigiBnd (16/0) where it is
placed, grouped by that box's y range, in x order.

Prints one line per row, bottom up:
  ROW ylo yhi upright|flipped CELL CELL ...
and a line "GAP row x" wherever a cell does not start where the one before
ends (or the first does not start at x = 0).

usage: $PYTHON_EXE array_rows.py ARRAY.gds TOP
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.cell(argv[2])
    if top is None:
        sys.exit(f"array_rows: no cell {argv[2]}")
    bnd_layer = layout.layer(16, 0)
    rows = {}
    for inst in top.each_inst():
        child = inst.cell
        box = child.bbox_per_layer(bnd_layer).transformed(inst.trans)
        flipped = inst.trans.is_mirror()
        rows.setdefault((box.bottom, box.top), []).append((box.left, box.right, child.name, flipped))
    for (ylo, yhi), cells in sorted(rows.items()):
        cells.sort()
        flips = {c[3] for c in cells}
        kind = "mixed" if len(flips) > 1 else ("flipped" if flips.pop() else "upright")
        print(f"ROW {ylo} {yhi} {kind} " + " ".join(c[2] for c in cells))
        x = 0
        for left, right, _, _ in cells:
            if left != x:
                print(f"GAP {ylo} {left}")
            x = right


if __name__ == "__main__":
    main(sys.argv)
