#!/usr/bin/env python3
"""Test input for the originality gate (tests/gates.test): copy one cell of the
kit's standard-cell GDS, flattened, under a new name, moved by DX DY um and
optionally mirrored, or with one extra Metal1 box (a cell that is no longer
equal). Written at test time into the test's temp folder, never committed.

--drop-compared leaves out Activ, GatPoly and Metal1 (a cell the gate must refuse).
--dbu UM writes the copy at that database unit instead of the kit's: every
shape keeps its position in um (the gate must rescale before comparing).

Usage: make_kit_copy.py KIT_GDS KIT_CELL NEW_NAME DX_UM DY_UM OUT_GDS [--mirror] [--extra-m1] [--drop-compared] [--dbu UM]
"""
import argparse
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("kit_gds")
ap.add_argument("kit_cell")
ap.add_argument("new_name")
ap.add_argument("dx", type=float)
ap.add_argument("dy", type=float)
ap.add_argument("out")
ap.add_argument("--mirror", action="store_true")
ap.add_argument("--extra-m1", action="store_true")
ap.add_argument("--drop-compared", action="store_true")
ap.add_argument("--dbu", type=float, help="database unit of the copy in um (default: the kit's)")
a = ap.parse_args()

kit = db.Layout()
kit.read(a.kit_gds)
src = kit.cell(a.kit_cell)
if src is None:
    raise SystemExit(f"no cell {a.kit_cell} in {a.kit_gds}")
out = db.Layout()
if a.dbu is not None and a.dbu <= 0:
    raise SystemExit(f"--dbu must be positive, not {a.dbu}")
out.dbu = kit.dbu if a.dbu is None else a.dbu
dst = out.create_cell(a.new_name)
trans = db.DCplxTrans(1.0, 0.0, a.mirror, a.dx, a.dy)
# Kit database units -> moved in um -> our database units (a pure scale when
# the units differ), so every shape keeps its position in um.
itrans = db.ICplxTrans(kit.dbu / out.dbu) * trans.to_itrans(kit.dbu)
for li in kit.layer_indexes():
    info = kit.get_info(li)
    region = db.Region(src.begin_shapes_rec(li))
    if region.is_empty():
        continue
    if a.drop_compared and (info.layer, info.datatype) in ((1, 0), (5, 0), (8, 0)):
        continue
    dst.shapes(out.layer(info)).insert(region.transformed(itrans))
if a.extra_m1:
    box = dst.dbbox()
    # A 0.2 um Metal1 square just right of the cell: the Metal1 XOR is no longer empty.
    dst.shapes(out.layer(8, 0)).insert(db.DBox(box.right + 0.5, box.bottom, box.right + 0.7, box.bottom + 0.2))
out.write(a.out)
