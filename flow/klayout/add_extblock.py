"""Add EXTBLOCK (111/0) over every rppd resistor of a Magic-written GDS.

Magic's GDS output with the kit's tech file has no EXTBLOCK over rppd, and
without it the kit's KLayout LVS extracts no resistor. Rppd.d of "SG13G2
Layout Rules, Rev. 0.4" §6.3 asks EXTBlock to enclose the resistor's GatPoly
by 0.18 um: the block is the resistor's GatPoly (the poly that touches
PolyRes, heads included) grown by that amount. Each cell gets the blocks of
its own resistors, so a hierarchical layout keeps each device in its cell.

usage: $PYTHON_EXE add_extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTB_ENC_RPPD_UM = 0.18  # SG13G2 Layout Rules §6.3 Rppd.d


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    src, dst = argv[1:]
    layout = db.Layout()
    layout.read(src)
    li = {k: layout.layer(*k) for k in (GATPOLY, POLYRES, EXTBLOCK)}
    grow = int(round(EXTB_ENC_RPPD_UM / layout.dbu))
    for cell in layout.each_cell():
        polyres = db.Region(cell.shapes(li[POLYRES])).merged()
        if polyres.is_empty():
            continue
        poly = db.Region(cell.shapes(li[GATPOLY])).merged()
        block = (poly.interacting(polyres) + polyres).merged().sized(grow).merged()
        cell.shapes(li[EXTBLOCK]).insert(block)
        print(f"add_extblock: {cell.name}: {polyres.count()} resistor bodies, "
              f"{block.count()} EXTBLOCK shapes")
    layout.write(dst)


if __name__ == "__main__":
    main(sys.argv)
