"""One change to a copy of an abutment array, for tests/row_lib.test's
cases of flow/klayout/check_row_abut.py. Self-made test input.

usage: $PYTHON_EXE edit_array.py IN.gds OUT.gds TOP CHANGE [ARG ...]
  drop ROW K        remove the K-th instance (x order) of row ROW
  upright ROW       place every instance of row ROW unmirrored, same box
  shift ROW NM      move every instance of row ROW up by NM nm
  rename ROW K NAME the K-th instance of row ROW becomes a copy of its cell named NAME
  bare ROW K NAME   the same, the copy without its DigiBnd (16/0)
  repeat ROW K      the K-th instance of row ROW becomes a 1 x 2 instance array
  empty             every instance removed
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    src, out, top_name, change, args = argv[1], argv[2], argv[3], argv[4], argv[5:]
    layout = db.Layout()
    layout.read(src)
    top = layout.cell(top_name)
    bnd = layout.layer(16, 0)
    rows = {}
    for inst in top.each_inst():
        box = inst.cell.bbox_per_layer(bnd).transformed(inst.trans)
        rows.setdefault(box.bottom, []).append((box.left, inst))
    ordered = [sorted(rows[y], key=lambda p: p[0]) for y in sorted(rows)]
    if change == "empty":
        for inst in list(top.each_inst()):
            inst.delete()
        layout.write(out)
        return
    row = [inst for _, inst in ordered[int(args[0])]]
    if change == "drop":
        row[int(args[1])].delete()
    elif change == "upright":
        for inst in row:
            box = inst.cell.bbox_per_layer(bnd).transformed(inst.trans)
            inst.trans = db.Trans(0, False, box.left, box.bottom)
    elif change == "shift":
        for inst in row:
            inst.trans = db.Trans(db.Vector(0, int(args[1]))) * inst.trans
    elif change in ("rename", "bare"):
        inst = row[int(args[1])]
        copy = layout.create_cell(args[2])
        copy.copy_tree(inst.cell)
        if change == "bare":
            copy.clear(bnd)
        inst.cell_index = copy.cell_index()
    elif change == "repeat":
        inst = row[int(args[1])]
        box = inst.cell.bbox_per_layer(bnd)
        top.insert(db.CellInstArray(inst.cell_index, inst.trans, db.Vector(box.width(), 0), db.Vector(0, 0), 2, 1))
        inst.delete()
    else:
        sys.exit(f"edit_array: unknown change {change}")
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
