"""Add EXTBLOCK (111/0) over every rppd resistor of a Magic-written GDS.

Magic's GDS output with the kit's tech file has no EXTBLOCK over rppd, and
without it the kit's KLayout LVS extracts no resistor. Rppd.d of "SG13G2
Layout Rules, Rev. 0.4" §6.3 asks EXTBlock to enclose the resistor's GatPoly
by 0.18 um: the block is the resistor's GatPoly (the poly that touches
PolyRes, heads included) grown by that amount.

usage: $PYTHON_EXE add_extblock.py IN.gds OUT.gds TOPCELL
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTB_ENC_RPPD_UM = 0.18  # SG13G2 Layout Rules §6.3 Rppd.d


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    src, dst, top_name = argv[1:]
    layout = db.Layout()
    layout.read(src)
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f"add_extblock: no cell {top_name} in {src}")
    li = {k: layout.layer(*k) for k in (GATPOLY, POLYRES, EXTBLOCK)}
    poly = db.Region(top.begin_shapes_rec(li[GATPOLY])).merged()
    polyres = db.Region(top.begin_shapes_rec(li[POLYRES])).merged()
    resistor_poly = poly.interacting(polyres)
    grow = int(round(EXTB_ENC_RPPD_UM / layout.dbu))
    block = (resistor_poly + polyres).merged().sized(grow).merged()
    top.shapes(li[EXTBLOCK]).insert(block)
    layout.write(dst)
    print(f"add_extblock: {top_name}: {polyres.count()} resistor bodies, "
          f"{block.count()} EXTBLOCK shapes")


if __name__ == "__main__":
    main(sys.argv)
