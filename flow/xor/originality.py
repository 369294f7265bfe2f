#!/usr/bin/env python3
"""Originality gate, whetstone-div specification, §8.6 (and §12: no copies or
renamed versions of the kit's cells).

Usage: originality.py GDS TOPCELL [--kit-gds FILE]

Our cell and every cell of the kit's standard-cell GDS are flattened, and
Activ 1/0, GatPoly 5/0 and Metal1 8/0 are each merged and moved so that the
lower-left corner of the three layers' joint bounding box sits at (0,0): a
copy placed anywhere still lines up. A kit cell is "equal" when the XOR of
all three layers is empty. Each kit cell is also tried in the 8 orientations
(rotations, mirrors), so a mirrored copy is found too.

Exit 0 when no kit cell is equal; 1 when one is, or when the kit GDS, our GDS
or our top cell is missing, or our cell has none of the three layers; 2 on a
usage error. Prints how many kit cells were compared.
"""

import argparse
import os
import sys

LAYERS = (("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0))
DEFAULT_KIT_GDS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


class GateError(Exception):
    pass


def load(db, path, what):
    if not os.path.isfile(path):
        raise GateError(f"{what} not found: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:
        raise GateError(f"cannot read {what} {path}: {exc}")
    return layout


def layer_regions(db, layout, cell):
    """Merged, flattened regions of the compared layers (in database units of 'layout')."""
    regions = []
    for _, layer, datatype in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions.append(db.Region())
        else:
            regions.append(db.Region(cell.begin_shapes_rec(index)).merged())
    return regions


def normalised(db, regions, trans):
    """Apply an orientation, then move the joint bounding box to the origin."""
    moved = [r.transformed(trans) for r in regions]
    box = db_box_of(moved)
    if box.empty():
        return moved, box
    shift = db.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in moved], box.moved(-box.left, -box.bottom)


def db_box_of(regions):
    box = regions[0].bbox()
    for r in regions[1:]:
        box = box + r.bbox()
    return box


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--kit-gds", help="kit standard-cell GDS (default: from PDK_ROOT)")
    args = ap.parse_args(argv)

    try:
        import klayout.db as db
    except ImportError as exc:
        print(f"originality gate FAIL: klayout module not importable by {sys.executable}: {exc}",
              file=sys.stderr)
        return 1

    try:
        kit_gds = args.kit_gds
        if kit_gds is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise GateError("PDK_ROOT is not set (needed to find the kit's standard-cell GDS)")
            kit_gds = os.path.join(pdk_root, *DEFAULT_KIT_GDS)
        kit = load(db, kit_gds, "kit standard-cell GDS")
        ours = load(db, args.gds, "GDS")
        if not ours.has_cell(args.topcell):
            raise GateError(f"top cell {args.topcell!r} not in {args.gds}")
        our_regions = layer_regions(db, ours, ours.cell(args.topcell))
        if abs(ours.dbu - kit.dbu) > 1e-12 * kit.dbu:
            # Compare on the kit's database grid.
            mag = db.ICplxTrans(ours.dbu / kit.dbu)
            our_regions = [r.transformed(mag) for r in our_regions]
        if all(r.is_empty() for r in our_regions):
            raise GateError(f"{args.topcell} has none of the compared layers "
                            f"{', '.join(f'{n} {l}/{d}' for n, l, d in LAYERS)}")
        ours_n, ours_box = normalised(db, our_regions, db.Trans())

        orientations = [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]
        compared = 0
        equal = []
        for cell in kit.each_cell():
            compared += 1
            kit_regions = layer_regions(db, kit, cell)
            for trans in orientations:
                kit_n, kit_box = normalised(db, kit_regions, trans)
                if kit_box.width() != ours_box.width() or kit_box.height() != ours_box.height():
                    continue
                if all((a ^ b).is_empty() for a, b in zip(ours_n, kit_n)):
                    equal.append(f"{cell.name} (orientation {trans})")
                    break
        if compared == 0:
            raise GateError(f"kit GDS {kit_gds} holds no cells")
    except GateError as exc:
        print(f"originality gate FAIL: {exc}", file=sys.stderr)
        return 1

    print(f"originality: {args.topcell} compared with {compared} kit cells "
          f"(Activ, GatPoly, Metal1 XOR, 8 orientations each)")
    if equal:
        print(f"originality gate FAIL: {args.topcell} equals kit cell(s): {', '.join(equal)}",
              file=sys.stderr)
        return 1
    print(f"originality gate PASS: {args.topcell} equals no kit cell")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
