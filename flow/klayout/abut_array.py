"""Build an abutment array of one cell for DRC (whetstone-div specification, §8.1).

Two columns side by side (shared rails and VBIAS track run through) and two
rows, the upper one mirrored about x so that the rows share the VDD rail.
The cell's size is its LEF SIZE, i.e. the drawn cell from (0,0).

usage: $PYTHON_EXE abut_array.py CELL.gds CELL CELL.lef OUT.gds
"""
import re
import sys

import klayout.db as db


def lef_size(path, cell):
    text = open(path).read()
    m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;" % re.escape(cell), text, re.S)
    if not m:
        sys.exit(f"abut_array: no SIZE for {cell} in {path}")
    return float(m.group(1)), float(m.group(2))


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    gds, name, lef, out = argv[1:]
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"abut_array: no cell {name} in {gds}")
    w, h = lef_size(lef, name)
    top = layout.create_cell(f"{name}_abut")
    dbu = layout.dbu
    for col in range(2):
        x = col * w
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R0, x, 0.0)))
        # the upper row mirrored about x: its VDD rail lies on the lower row's
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, 2 * h)))
    layout.write(out)
    print(f"abut_array: {name}_abut: 2 x 2 cells of {w} x {h} um (dbu {dbu})")


if __name__ == "__main__":
    main(sys.argv)
