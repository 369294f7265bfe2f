"""Every LEF pin on its shape in the layout (whetstone-div specification, §8.5, §9).

For each PIN of MACRO TOPCELL in the LEF: each of its RECTs must lie inside
the drawn metal of its layer in the GDS, on the net that carries the pin's
label (a text of the pin's name on that layer's text datatype touching that
metal). Also: every pin label of the top cell has a LEF pin. Fails on
anything it cannot read.

usage: $PYTHON_EXE lef_on_layout.py CELL.lef CELL.gds TOPCELL
"""
import re
import sys

import klayout.db as db

# LEF layer name -> (GDS drawing layer, text datatype), the kit's layer map
LAYERS = {"Metal1": (8, 0, 25), "Metal2": (10, 0, 25), "Metal3": (30, 0, 25),
          "Metal4": (50, 0, 25), "Metal5": (67, 0, 25)}


def fail(msg):
    print(f"LEF-on-layout FAIL: {msg}")
    sys.exit(1)


def lef_pins(path, top):
    try:
        text = open(path).read()
    except OSError as e:
        fail(f"cannot read {path}: {e}")
    text = re.sub(r"#[^\n]*", "", text)
    m = re.search(r"\bMACRO\s+%s\b(.*?)\bEND\s+%s\b" % (re.escape(top), re.escape(top)), text, re.S)
    if not m:
        fail(f"no MACRO {top} in {path}")
    pins = {}
    for pm in re.finditer(r"\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", m.group(1), re.S):
        name, body = pm.group(1), pm.group(2)
        rects = []
        layer = None
        for tok in re.finditer(r"\bLAYER\s+(\S+)\s*;|\bRECT\s+([-0-9.\s]+);", body):
            if tok.group(1):
                layer = tok.group(1)
            else:
                nums = tok.group(2).split()
                if len(nums) != 4 or layer is None:
                    fail(f"pin {name}: unreadable RECT '{tok.group(0).strip()}'")
                rects.append((layer, [float(v) for v in nums]))
        if not rects:
            fail(f"pin {name}: no RECT")
        pins[name] = rects
    if not pins:
        fail(f"MACRO {top} has no PIN")
    return pins


def main(argv):
    if len(argv) != 4:
        print(__doc__)
        sys.exit(2)
    lef, gds, top = argv[1:]
    pins = lef_pins(lef, top)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        fail(f"cannot read {gds}: {e}")
    cell = layout.cell(top)
    if cell is None:
        fail(f"no cell {top} in {gds}")
    labels = set()
    for lef_layer, (ly, dt, tdt) in LAYERS.items():
        metal = db.Region(cell.begin_shapes_rec(layout.layer(ly, dt))).merged()
        # The cell's own pin labels: those of its sub-cells name their pins,
        # not this cell's (a hierarchical cell's instances keep theirs).
        texts = db.Texts(cell.shapes(layout.layer(ly, tdt)))
        for t in texts.each():
            labels.add((t.string, lef_layer))
        for name, rects in pins.items():
            for layer, (x0, y0, x1, y1) in rects:
                if layer != lef_layer:
                    continue
                box = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
                if not (box - metal).is_empty():
                    fail(f"pin {name}: RECT {x0} {y0} {x1} {y1} on {layer} is not all on drawn {layer}")
                net = metal.interacting(box)
                named = [t.string for t in texts.each()
                         if not net.interacting(db.Region(db.Box(t.position(), t.position()).enlarged(1))).is_empty()]
                if name not in named:
                    fail(f"pin {name}: RECT {x0} {y0} {x1} {y1} on {layer} touches no '{name}' label "
                         f"(labels there: {sorted(set(named)) or 'none'})")
    for name, layer in sorted(labels):
        if name not in pins:
            fail(f"label {name} on {layer} has no LEF pin")
    for name, rects in pins.items():
        if not any(layer in LAYERS for layer, _ in rects):
            fail(f"pin {name}: no RECT on a layer this check reads ({', '.join(LAYERS)})")
    n = sum(len(r) for r in pins.values())
    print(f"LEF-on-layout PASS: {top}: {len(pins)} pins, {n} RECTs, each on its labelled shape in {gds}")


if __name__ == "__main__":
    main(sys.argv)
