"""A stand-in row cell for tests/row_lib.test: a GDS holding cell NAME,
WIDTH x HEIGHT nm, with Metal1 rails on its bottom and top edges and,
unless --no-digibnd, DigiBnd (16/0) over its frame as add_digibnd.py puts
it on a finished row cell. Self-made test input, no layout of the library.

usage: $PYTHON_EXE make_cell.py OUT.gds NAME WIDTH_NM HEIGHT_NM [--no-digibnd]
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) not in (5, 6) or (len(argv) == 6 and argv[5] != "--no-digibnd"):
        sys.exit(__doc__)
    out, name, w, h = argv[1], argv[2], int(argv[3]), int(argv[4])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    m1 = layout.layer(8, 0)
    cell.shapes(m1).insert(db.Box(0, -135, w, 135))
    cell.shapes(m1).insert(db.Box(0, h - 135, w, h + 135))
    if len(argv) == 5:
        cell.shapes(layout.layer(16, 0)).insert(db.Box(0, 0, w, h))
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
