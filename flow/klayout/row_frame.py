"""Place row cells side by side in one row and flatten them into one top
cell: the frame in which a tapless row cell is checked (whetstone-div
specification, §3 and §8.1: "tapless cells between tap cells").

Each cell's width is its DigiBnd (16/0) width (flow/klayout/add_digibnd.py
puts it over the frame). Flattening brings every pin label of the cells
into the top cell, so the frame's pins are its cells' pins (a label inside
a sub-cell does not become a pin of the cell above it).

usage: $PYTHON_EXE row_frame.py OUT.gds TOP GDS:CELL [GDS:CELL ...]
"""
import sys

import klayout.db as db

DIGIBND = (16, 0)


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    out, top_name, parts = argv[1], argv[2], argv[3:]
    layout = db.Layout()
    top = layout.create_cell(top_name)
    x = 0
    for part in parts:
        gds, _, name = part.rpartition(":")
        if not gds or not name:
            sys.exit(f"row_frame: '{part}' is not GDS:CELL")
        piece = db.Layout()
        piece.read(gds)
        src = piece.cell(name)
        if src is None:
            sys.exit(f"row_frame: no cell {name} in {gds}")
        bnd = src.bbox_per_layer(piece.layer(*DIGIBND))
        if bnd.empty():
            sys.exit(f"row_frame: {name} in {gds} has no DigiBnd (not a finished row cell)")
        target = layout.cell(name) or layout.create_cell(name)
        if target.bbox().empty():
            target.copy_tree(src)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - bnd.left, 0)))
        x += bnd.width()
    top.flatten(-1, True)
    layout.write(out)
    print(f"row_frame: {top_name}: {' | '.join(p.rpartition(':')[2] for p in parts)}, {x * layout.dbu:.3f} um")


if __name__ == "__main__":
    main(sys.argv)
