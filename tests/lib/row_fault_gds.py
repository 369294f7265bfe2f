"""Planted layout faults on a copy of a row cell's GDS (whetstone-div
specification, §9), for tests/row_faults.test. Deliberate test bugs: never
run on the product; IN.gds is read, OUT.gds is a new file.

usage: $PYTHON_EXE row_fault_gds.py FAULT IN.gds OUT.gds TOP [ARGS ...]

IN.gds is a row cell's frame (wsd_tap | cell | wsd_tap, flat, three DigiBnd
boxes) or a cell's own GDS (one DigiBnd box). "The cell" is the middle
DigiBnd box of a frame, the only one of a cell's own GDS; every target lies
in its x range and is chosen by a fixed rule (never a random draw):

  m1_gap GROUND GAP       one Metal1 box BOX_W x BOX_H um, GAP um below the
                          bottom edge of the GROUND rail (the Metal1 under
                          the first GROUND text on 8/25 inside the cell),
                          at the first x from the cell's left edge (grid
                          steps) where within NEAR um Metal1 is only the
                          rail (its own columns included); the box stays
                          inside the cell's x range
                          (as tests/lib/fault_gds.py, there on a whole cell)
  gate_contact PIN        the gate contacts (Cont on GatPoly, off Activ)
                          under the Metal1 that carries the text PIN
                          removed: the input's only way to its gates
  first_gate              the gate contacts (Cont on GatPoly, off Activ) of
                          the GatPoly that forms the cell's first gate
                          (GatPoly over Activ; the leftmost, then lowest)
                          removed
  tie_contacts GROUND     every Cont on the substrate tie (Activ in pSD, off
                          the NWell) removed: it no longer reaches GROUND
  drain_cut N_TOP P_BOTTOM
                          the first stage's output cut: the leftmost Metal1
                          polygon off both rails that reaches, through
                          Cont, an NMOS source/drain (Activ minus GatPoly,
                          off NWell) and a PMOS one (in NWell) loses the
                          slab across it between y = N_TOP and P_BOTTOM
                          (the template's nmos_top and pmos_bottom), the
                          lowest part of it clear of the net's pin shapes
                          and labels that leaves no Metal1 piece touching
                          both; fails when there is none
  swap_labels A B         the texts A and B on 8/25 swapped (each keeps its
                          place, takes the other's name)
  add_poly                a GatPoly box 0.13 x 0.40 um added at the cell's
                          centre
  rail_gap GROUND GAP     a GAP um wide gap cut across the GROUND rail
                          (Metal1 and its pin shape) centred on the cell
  left_tap_ties           (a frame only) the left tap's ties removed: every
                          Activ and Cont inside the first DigiBnd box. Not
                          a test case: it reproduces the finding that the
                          kit's DRC passes such a frame (the other tap is
                          within LU.a/LU.b of every device)
  stack OUT TOP GDS:CELL[:NEWNAME] ...
                          (no damage) several cells in one GDS, each its
                          own cell under TOP, STACK_GAP um apart, so one
                          DRC run names each cell's violations
Prints one line "row_fault_gds: ..." naming what changed; exit 1 with
"row_fault_gds FAIL: ..." when the target cannot be found, 2 on usage.
"""
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1, METAL1_PIN, METAL1_TEXT, DIGIBND = \
    (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (8, 2), (8, 25), (16, 0)
BOX_W, BOX_H, NEAR, GRID = 0.40, 0.30, 0.60, 0.005
POLY_W, POLY_H = 0.13, 0.40
# Far beyond every spacing rule and the tie distance (LU.a/LU.b 20 um) that
# could couple two stacked cells: each is checked as if alone.
STACK_GAP = 25.0


def fail(msg):
    print(f"row_fault_gds FAIL: {msg}")
    sys.exit(1)


class Gds:
    def __init__(self, src, topname):
        self.layout = db.Layout()
        try:
            self.layout.read(src)
        except RuntimeError as exc:
            fail(f"cannot read {src}: {exc}")
        self.top = self.layout.cell(topname)
        if self.top is None:
            fail(f"no cell {topname} in {src}")
        if self.top.child_cells():
            fail(f"{topname} in {src} is not flat")
        self.dbu = self.layout.dbu
        bnd = sorted((s.bbox() for s in self.shapes(DIGIBND).each()), key=lambda b: b.left)
        if len(bnd) not in (1, 3):
            fail(f"{topname} has {len(bnd)} DigiBnd boxes: neither a cell (1) nor a frame (3)")
        self.bnd = bnd
        self.cell = bnd[len(bnd) // 2]

    def d(self, um):
        return int(round(float(um) / self.dbu))

    def um(self, v):
        return f"{v * self.dbu:.3f}"

    def box_um(self, b):
        return f"({self.um(b.left)}, {self.um(b.bottom)})-({self.um(b.right)}, {self.um(b.top)})"

    def shapes(self, lp):
        return self.top.shapes(self.layout.layer(*lp))

    def region(self, lp):
        return db.Region(self.shapes(lp)).merged()

    def texts(self, name):
        """Texts NAME on Metal1's text layer inside the cell's x range, left first."""
        out = [(s.text.x, s.text.y) for s in self.shapes(METAL1_TEXT).each()
               if s.is_text() and s.text_string == name
               and self.cell.left <= s.text.x <= self.cell.right]
        if not out:
            fail(f"no text '{name}' on {METAL1_TEXT[0]}/{METAL1_TEXT[1]} inside the cell "
                 f"{self.box_um(self.cell)}")
        return sorted(out)

    def under(self, region, point):
        x, y = point
        return region.interacting(db.Region(db.Box(x, y, x, y).enlarged(1)))

    def rail(self, name):
        """The merged Metal1 under the text NAME and its band: bottom edge
        straight below the text, the rail centred on the text's line."""
        px, py = self.texts(name)[0]
        m1 = self.region(METAL1)
        rail = self.under(m1, (px, py))
        if rail.count() != 1:
            fail(f"{rail.count()} Metal1 shapes under the '{name}' text at ({self.um(px)}, {self.um(py)})")
        bb = rail.bbox()
        column = (rail & db.Region(db.Box(px, bb.bottom, px + 1, bb.top))).merged()
        y_bot = self.under(column, (px, py)).bbox().bottom
        return rail, y_bot, 2 * py - y_bot

    def remove(self, lp, region):
        """Shapes of layer LP replaced by their merged region minus REGION."""
        shapes = self.shapes(lp)
        rest = db.Region(shapes).merged() - region
        shapes.clear()
        shapes.insert(rest)

    def delete_interacting(self, lp, region):
        shapes = self.shapes(lp)
        gone = [s for s in shapes.each() if not db.Region(s.bbox()).interacting(region).is_empty()
                and (db.Region(s.polygon) & region).area() > 0]
        for s in gone:
            shapes.erase(s)
        return len(gone)

    def write(self, dst, what):
        try:
            self.layout.write(dst)
        except RuntimeError as exc:
            fail(f"cannot write {dst}: {exc}")
        print(f"row_fault_gds: {self.top.name}: {what}; written to {dst}")


def m1_gap(g, ground, gap):
    rail, y_bot, _ = g.rail(ground)
    gap = float(gap)
    w, h, near, step = g.d(BOX_W), g.d(BOX_H), g.d(NEAR), g.d(GRID)
    y1 = y_bot - g.d(gap)
    bb = rail.bbox()
    metal = g.region(METAL1)
    strip = metal & db.Region(db.Box(bb.left - near, y1 - h - near, bb.right + near, y_bot + near))
    for x in range(g.cell.left, g.cell.right - w + 1, step):
        box = db.Box(x, y1 - h, x + w, y1)
        probe = db.Region(box.enlarged(near, near))
        # the rail's own columns rise within NEAR of the box: they are the rail
        if ((strip & probe) ^ (rail & probe)).is_empty():
            g.shapes(METAL1).insert(box)
            return f"Metal1 box {g.box_um(box)} um, {gap:.3f} um below the bottom edge (y = {g.um(y_bot)}) of the {ground} rail"
    fail(f"no place in the cell {g.box_um(g.cell)} for a {BOX_W} x {BOX_H} um box {gap} um below the "
         f"{ground} rail with no other Metal1 within {NEAR} um")


def gate_contacts(g):
    """Cont on GatPoly and off Activ: gate contacts."""
    return (g.region(CONT) & g.region(GATPOLY)) - g.region(ACTIV)


def gate_contact(g, pin):
    point = g.texts(pin)[0]
    net = g.under(g.region(METAL1), point)
    if net.is_empty():
        fail(f"no Metal1 under the text {pin}")
    cuts = gate_contacts(g).interacting(net)
    if cuts.is_empty():
        fail(f"the Metal1 of {pin} {g.box_um(net.bbox())} has no gate contact")
    n = g.delete_interacting(CONT, cuts)
    return f"{n} gate contact(s) of {pin} at {g.box_um(cuts.bbox())} removed"


def first_gate(g):
    inside = db.Region(g.cell)
    poly = g.region(GATPOLY)
    gates = sorted(((p.bbox().left, p.bbox().bottom), p) for p in (poly & g.region(ACTIV) & inside).each())
    if not gates:
        fail(f"no gate (GatPoly over Activ) in the cell {g.box_um(g.cell)}")
    first = db.Region(gates[0][1])
    body = poly.interacting(first)
    cuts = gate_contacts(g).interacting(body)
    if cuts.is_empty():
        fail(f"the first gate {g.box_um(first.bbox())} has no gate contact on its GatPoly")
    n = g.delete_interacting(CONT, cuts)
    return (f"{n} gate contact(s) at {g.box_um(cuts.bbox())} of the first gate {g.box_um(first.bbox())} removed")


def tie_contacts(g, ground):
    _, y_bot, y_top = g.rail(ground)
    ties = ((g.region(ACTIV) & g.region(PSD)) - g.region(NWELL)) & db.Region(g.cell)
    if ties.is_empty():
        fail(f"no Activ in pSD off the NWell (substrate tie) in the cell {g.box_um(g.cell)}")
    cuts = g.region(CONT) & ties
    if cuts.is_empty():
        fail(f"the substrate tie {g.box_um(ties.bbox())} has no Cont")
    n = g.delete_interacting(CONT, cuts)
    return f"{n} Cont of the substrate tie {g.box_um(ties.bbox())} removed"


def drain_cut(g, n_top, p_bottom):
    activ, poly, nwell, cont = g.region(ACTIV), g.region(GATPOLY), g.region(NWELL), g.region(CONT)
    inside = db.Region(g.cell)
    sd = (activ - poly) & inside
    n_cont = cont.interacting(sd - nwell)
    p_cont = cont.interacting(sd & nwell)
    m1 = g.region(METAL1)
    # the rails: the Metal1 under the texts on the cell's bottom and top edge
    rails = db.Region()
    for s in g.shapes(METAL1_TEXT).each():
        if s.is_text() and g.cell.left <= s.text.x <= g.cell.right and \
                (s.text.y == g.cell.bottom or s.text.y == g.cell.top):
            rails += g.under(m1, (s.text.x, s.text.y))
    cands = sorted(((p.bbox().left, p.bbox().bottom), p) for p in m1.each()
                   if rails.interacting(db.Region(p)).is_empty()
                   and not n_cont.interacting(db.Region(p)).is_empty()
                   and not p_cont.interacting(db.Region(p)).is_empty())
    if not cands:
        fail("no Metal1 off the rails joins an NMOS and a PMOS source/drain through Cont")
    target = db.Region(cands[0][1])
    bb = target.bbox()
    # The slab keeps clear of the net's pin shapes and labels (an output
    # pin may sit between the bands): the lowest part of nmos_top ..
    # pmos_bottom free of them that parts the NMOS from the PMOS contacts.
    keep = [(b.bottom, b.top) for b in (p.bbox() for p in g.region(METAL1_PIN).interacting(target).each())]
    keep += [(s.text.y - 1, s.text.y + 1) for s in g.shapes(METAL1_TEXT).each()
             if s.is_text() and not g.under(target, (s.text.x, s.text.y)).is_empty()]
    spans, y = [], g.d(n_top)
    for k0, k1 in sorted(keep) + [(g.d(p_bottom), g.d(p_bottom))]:
        if min(k0, g.d(p_bottom)) > y:
            spans.append((y, min(k0, g.d(p_bottom))))
        y = max(y, k1)
    tried = []
    for y0, y1 in spans:
        slab = db.Box(bb.left, y0, bb.right, y1)
        cut = target & db.Region(slab)
        if cut.is_empty():
            continue
        if all(n_cont.interacting(db.Region(piece)).is_empty() or p_cont.interacting(db.Region(piece)).is_empty()
               for piece in (target - cut).each()):
            g.remove(METAL1, cut)
            return f"Metal1 {g.box_um(cut.bbox())} cut out of the first stage's drain Metal1 {g.box_um(bb)}"
        tried.append(g.box_um(slab))
    fail(f"no slab between y = {n_top} and {p_bottom} um clear of the pins parts the drain Metal1 "
         f"{g.box_um(bb)} (tried {', '.join(tried) or 'none'})")


def swap_labels(g, a, b):
    shapes = g.shapes(METAL1_TEXT)
    hit = {a: [], b: []}
    for s in shapes.each():
        if s.is_text() and s.text_string in hit and g.cell.left <= s.text.x <= g.cell.right:
            hit[s.text_string].append(s)
    if not hit[a] or not hit[b]:
        fail(f"texts {a} ({len(hit[a])}) and {b} ({len(hit[b])}) not both in the cell")
    where = []
    for old, new in ((a, b), (b, a)):
        for s in hit[old]:
            t = s.text
            t.string = new
            s.text = t
            where.append(f"{old} at ({g.um(t.x)}, {g.um(t.y)}) -> {new}")
    return "texts swapped: " + ", ".join(where)


def add_poly(g):
    xc, yc = g.cell.center().x, g.cell.center().y
    w, h = g.d(POLY_W), g.d(POLY_H)
    box = db.Box(xc - w // 2, yc - h // 2, xc - w // 2 + w, yc - h // 2 + h)
    g.shapes(GATPOLY).insert(box)
    return f"GatPoly box {g.box_um(box)} added"


def rail_gap(g, ground, gap):
    _, y_bot, y_top = g.rail(ground)
    xc = g.cell.center().x
    w = g.d(gap)
    box = db.Box(xc - w // 2, y_bot, xc - w // 2 + w, y_top)
    g.remove(METAL1, db.Region(box))
    g.remove(METAL1_PIN, db.Region(box))
    return f"{gap} um gap {g.box_um(box)} cut across the {ground} rail"


def left_tap_ties(g):
    if len(g.bnd) != 3:
        fail("left_tap_ties needs a frame (three DigiBnd boxes)")
    tap = db.Region(g.bnd[0])
    gone = []
    for lp, name in ((CONT, "Cont"), (ACTIV, "Activ")):
        n = g.delete_interacting(lp, tap)
        if not n:
            fail(f"the left tap {g.box_um(g.bnd[0])} has no {name}")
        gone.append(f"{n} {name}")
    return f"the left tap's ties removed ({', '.join(gone)} in {g.box_um(g.bnd[0])})"


def stack(dst, top_name, parts):
    """Several GDS top cells in one file, each kept as a cell of its own
    (so DRC names each in its report), one above the other STACK_PITCH um
    apart under TOP; GDS:CELL[:NEWNAME] (a copy renamed keeps its shapes)."""
    layout = db.Layout()
    top = layout.create_cell(top_name)
    y = 0
    names = []
    for part in parts:
        bits = part.split(":")
        if len(bits) not in (2, 3):
            fail(f"'{part}' is not GDS:CELL[:NEWNAME]")
        src, name = bits[0], bits[1]
        new = bits[2] if len(bits) == 3 else name
        piece = db.Layout()
        try:
            piece.read(src)
        except RuntimeError as exc:
            fail(f"cannot read {src}: {exc}")
        cell = piece.cell(name)
        if cell is None:
            fail(f"no cell {name} in {src}")
        if layout.cell(new) is not None:
            fail(f"cell {new} twice")
        target = layout.create_cell(new)
        target.copy_tree(cell)
        bb = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(-bb.left, y - bb.bottom)))
        y += bb.height() + int(round(STACK_GAP / layout.dbu))
        names.append(new)
    try:
        layout.write(dst)
    except RuntimeError as exc:
        fail(f"cannot write {dst}: {exc}")
    print(f"row_fault_gds: {top_name}: {len(names)} cells stacked {STACK_GAP} um apart: {' '.join(names)}; written to {dst}")


FAULTS = {"m1_gap": (m1_gap, 2), "gate_contact": (gate_contact, 1), "first_gate": (first_gate, 0),
          "tie_contacts": (tie_contacts, 1), "drain_cut": (drain_cut, 2), "swap_labels": (swap_labels, 2),
          "add_poly": (add_poly, 0), "rail_gap": (rail_gap, 2), "left_tap_ties": (left_tap_ties, 0)}


def main(argv):
    if len(argv) >= 5 and argv[1] == "stack":
        stack(argv[2], argv[3], argv[4:])
        return
    if len(argv) < 5 or argv[1] not in FAULTS or len(argv) != 5 + FAULTS[argv[1]][1]:
        print(__doc__)
        sys.exit(2)
    fault, src, dst, top = argv[1:5]
    g = Gds(src, top)
    what = FAULTS[fault][0](g, *argv[5:])
    g.write(dst, what)


if __name__ == "__main__":
    main(sys.argv)
