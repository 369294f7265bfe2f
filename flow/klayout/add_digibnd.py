"""Mark a row cell as digital: DigiBnd (16/0) over its frame.

"SG13G2 Layout Rules, Rev. 0.4" §8.1: DigiBnd must enclose the complete
layout of digital components, and inside it the kit's deck checks Cnt.c
at 0.05 um (rule Cnt.c.digibnd). Magic's tech has no DigiBnd layer, so it
is added here to the top cell of a Magic-written row-cell GDS, over the
cell's frame: the boundary (189/4) that Magic writes from the generator's
FIXED_BBOX (flow/magic/row.tcl: whole sites by one row).

usage: $PYTHON_EXE add_digibnd.py IN.gds OUT.gds CELL
"""
import sys

import klayout.db as db

BOUNDARY = (189, 4)
DIGIBND = (16, 0)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    src, dst, name = argv[1:]
    layout = db.Layout()
    layout.read(src)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"add_digibnd: no cell {name} in {src}")
    box = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    if box.empty() or box.left != 0 or box.bottom != 0:
        sys.exit(f"add_digibnd: {name}: no boundary from (0, 0) on 189/4 ({box})")
    cell.shapes(layout.layer(*DIGIBND)).insert(box)
    layout.write(dst)
    print(f"add_digibnd: {name}: DigiBnd {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um")


if __name__ == "__main__":
    main(sys.argv)
