"""The stated physical check of a row cell without a device (tap, fill),
which stands in for LVS (whetstone-div specification, §3; Makefile step
`physical`). On CELL's own GDS (DigiBnd added), against the row template
(config/row_template.tcl) and the cell's description (cells/CELL/cell.tcl):

  description  kind row_physical, no device, one power and one ground port
               and no other port
  frame        DigiBnd is one box from (0, 0), whole sites wide, one row
               high; no shape leaves the frame (the rails' outer halves
               aside)
  layers       shapes only on Activ and Cont (ties only), Metal1 (drawn,
               pin, text), pSD, NWell, DigiBnd and the boundary: any other
               layer (GatPoly, Metal2, ...) fails
  ties         each Activ is a tie: a substrate tie (in pSD, off the NWell)
               or an NWell tie (in the NWell, off pSD), edge_activ off the
               side edges; each holds a Cont under Metal1 that reaches its
               rail (substrate tie: ground, NWell tie: power); no Cont
               stands off a tie
  rails        the ground rail (y = 0) and the power rail (y = height), each
               rail_width wide, Metal1 edge to edge without a gap, not
               joined to each other; within edge_m1 of each side edge
               Metal1 is exactly the two rails
  wells        NWell is exactly the template's band (nwell_bottom ..
               nwell_top) edge to edge; within edge_psd of each side edge
               pSD is exactly the band (psd_bottom .. psd_top)
  pins         one Metal1 text (8/25) per port in the top cell and no other
               text, each on its rail, on a Metal1 pin shape (8/2) inside
               that rail; no pin shape without a text

Prints one line per item and ends with one verdict line
"physical: CELL: PASS ..." (exit 0) or "physical: CELL: FAIL ..." (exit 1).
Input that cannot be read fails; so does a missing tclsh (TCLSH, default
tclsh), which reads the template and the description.

usage: $PYTHON_EXE check_physical.py GDS CELL
"""
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

ACTIV, CONT, PSD, NWELL, DIGIBND, BOUNDARY = (1, 0), (6, 0), (14, 0), (31, 0), (16, 0), (189, 4)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
ALLOWED = {ACTIV: "Activ", CONT: "Cont", METAL1: "Metal1", METAL1_PIN: "Metal1 pin",
           METAL1_TEXT: "Metal1 text", PSD: "pSD", NWELL: "NWell", DIGIBND: "DigiBnd",
           BOUNDARY: "boundary"}
# Names of other layers for the report (the kit's layer table).
KNOWN = {(5, 0): "GatPoly", (7, 0): "nSD", (10, 0): "Metal2", (19, 0): "Via1", (28, 0): "SalBlock",
         (44, 0): "ThickGateOx", (111, 0): "EXTBlock", (128, 0): "PolyRes", (36, 0): "MIM",
         (32, 0): "nBuLay", (46, 0): "PWell", (31, 25): "NWell text", (40, 25): "substrate text"}
TEMPLATE = ("height", "site_width", "rail_width", "edge_activ", "edge_m1", "edge_psd",
            "nwell_bottom", "nwell_top", "psd_bottom", "psd_top")

# Reads the template and the description in tclsh (the only readers of
# both); one "key value" line each. Read from stdin, tclsh goes on after
# an error, hence the catch.
TCL = r"""
if {[catch {
namespace eval ::wsd {}
set ::wsd::root $::env(WSD_ROOT)
source [file join $::wsd::root config row_template.tcl]
source [file join $::wsd::root flow cell describe.tcl]
set cell $::env(WSD_CELL)
foreach n $::env(WSD_VALUES) { puts [list value $n [::wsd::row::value $n]] }
puts [list kind [::wsd::cell::kind $cell]]
puts [list devices [llength [::wsd::cell::flat_devices $cell [::wsd::cell::params $cell {}]]]]
foreach p [::wsd::cell::ports $cell] { puts [list port $p [dict get [::wsd::cell::port_info $cell $p] use]] }
} msg]} { puts stderr $msg; exit 1 }
"""


class Verdict:
    def __init__(self, cell):
        self.cell = cell
        self.items = []

    def item(self, name, problems, ok_text):
        self.items.append((name, problems))
        if problems:
            for p in problems:
                print(f"physical: {self.cell}: {name}: FAIL: {p}")
        else:
            print(f"physical: {self.cell}: {name}: PASS: {ok_text}")

    def stop(self, reason):
        print(f"physical: {self.cell}: FAIL: {reason}")
        sys.exit(1)

    def finish(self):
        failed = [n for n, p in self.items if p]
        if failed:
            self.stop(f"{len(failed)} of {len(self.items)} items failed ({', '.join(failed)})")
        print(f"physical: {self.cell}: PASS: all {len(self.items)} items ({', '.join(n for n, _ in self.items)})")


def read_description(cell, verdict, names=TEMPLATE):
    """Template values NAMES, ports [(name, use)] and {kind, devices} of CELL."""
    env = dict(os.environ, WSD_ROOT=ROOT, WSD_CELL=cell, WSD_VALUES=" ".join(names))
    tclsh = os.environ.get("TCLSH", "tclsh")
    try:
        run = subprocess.run([tclsh], input=TCL, env=env, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as exc:
        verdict.stop(f"cannot run {tclsh} to read the row template and the description: {exc}")
    if run.returncode != 0:
        said = (run.stderr or run.stdout).strip().splitlines()
        verdict.stop(f"reading the row template and the description of {cell}: "
                     f"{said[0] if said else f'{tclsh} exited {run.returncode}'}")
    values, ports, info = {}, [], {}
    for line in run.stdout.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "value" and len(words) == 3:
            values[words[1]] = float(words[2])
        elif words[0] == "port" and len(words) == 3:
            ports.append((words[1], words[2]))
        elif words[0] in ("kind", "devices") and len(words) == 2:
            info[words[0]] = words[1]
    missing = [n for n in names if n not in values]
    if missing or "kind" not in info or "devices" not in info:
        verdict.stop(f"the row template or the description did not give {missing or 'kind and devices'}")
    return values, ports, info


def um(v, dbu):
    return f"{v * dbu:.3f}"


def box_um(b, dbu):
    return f"({um(b.left, dbu)}, {um(b.bottom, dbu)})-({um(b.right, dbu)}, {um(b.top, dbu)})"


def region_um(r, dbu, most=3):
    boxes = [box_um(p.bbox(), dbu) for p in r.each()]
    more = f" and {len(boxes) - most} more" if len(boxes) > most else ""
    return ", ".join(boxes[:most]) + more


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        print("physical: FAIL: usage: check_physical.py GDS CELL")
        sys.exit(1)
    gds, cell = argv[1], argv[2]
    v = Verdict(cell)
    tv, ports, info = read_description(cell, v)

    # ---- the description
    problems = []
    if info["kind"] != "row_physical":
        problems.append(f"kind {info['kind']}, not row_physical")
    if info["devices"] != "0":
        problems.append(f"{info['devices']} devices in the description: the check is for cells without a device")
    power = [p for p, use in ports if use == "power"]
    ground = [p for p, use in ports if use == "ground"]
    others = [p for p, use in ports if use not in ("power", "ground")]
    if len(power) != 1 or len(ground) != 1:
        problems.append(f"power ports {', '.join(power) or 'none'}, ground ports {', '.join(ground) or 'none'}: "
                        "one of each is needed")
    if others:
        problems.append(f"ports {', '.join(others)} are neither power nor ground")
    v.item("description", problems, f"row_physical, no device, power {power[0] if power else '-'}, "
           f"ground {ground[0] if ground else '-'}")
    if problems:
        v.finish()

    # ---- the GDS
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as exc:
        v.stop(f"cannot read {gds}: {str(exc).splitlines()[0]}")
    top = layout.cell(cell)
    if top is None:
        v.stop(f"no cell {cell} in {gds}")
    dbu = layout.dbu
    d = lambda x: int(round(x / dbu))
    height, site, rw = d(tv["height"]), d(tv["site_width"]), d(tv["rail_width"])
    half = rw // 2
    if rw % 2:
        v.stop(f"rail_width {tv['rail_width']} um is not an even number of database units")

    def region(lp, rec=True):
        li = layout.find_layer(*lp)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li) if rec else top.shapes(li)).merged()

    # ---- frame
    problems = []
    bnd = region(DIGIBND)
    w = bnd.bbox().width()
    if bnd.count() != 1 or not bnd.is_box():
        problems.append(f"DigiBnd is {bnd.count()} shapes, not one box" if bnd.count() != 1
                        else "DigiBnd is not one box")
    else:
        b = bnd.bbox()
        if b.left != 0 or b.bottom != 0 or b.height() != height:
            problems.append(f"DigiBnd {box_um(b, dbu)}, not from (0, 0) and {tv['height']} um high")
        if w <= 0 or w % site:
            problems.append(f"width {um(w, dbu)} um is not a whole number of {tv['site_width']} um sites")
    whole = top.bbox()
    if not whole.empty() and w > 0 and (whole.left < 0 or whole.right > w or whole.bottom < -half
                                        or whole.top > height + half):
        problems.append(f"shapes reach {box_um(whole, dbu)}, outside the frame 0..{um(w, dbu)} x "
                        f"{um(-half, dbu)}..{um(height + half, dbu)} um")
    v.item("frame", problems, f"{um(w, dbu)} x {tv['height']} um, {w // site if site else 0} sites")
    if problems:
        v.finish()

    # ---- layers
    problems = []
    for li in layout.layer_indexes():
        info_l = layout.get_info(li)
        key = (info_l.layer, info_l.datatype)
        if key in ALLOWED:
            continue
        it = top.begin_shapes_rec(li)
        if it.at_end():
            continue
        name = KNOWN.get(key, "a layer of no row-frame or tie shape")
        problems.append(f"shapes on {key[0]}/{key[1]} ({name}), e.g. at {box_um(it.shape().bbox().transformed(it.trans()), dbu)}")
    v.item("layers", problems, "only Activ, Cont, Metal1, pSD, NWell, DigiBnd and the boundary")

    m1 = region(METAL1)
    nwell = region(NWELL)
    psd = region(PSD)
    activ = region(ACTIV)
    cont = region(CONT)
    rail_box = {"ground": db.Box(0, -half, w, half), "power": db.Box(0, height - half, w, height + half)}
    rail_name = {"ground": ground[0], "power": power[0]}
    rails_region = db.Region(rail_box["ground"]) + db.Region(rail_box["power"])

    # ---- ties
    problems = []
    ties = {"substrate": 0, "NWell": 0}
    inner = db.Region(db.Box(d(tv["edge_activ"]), -half, w - d(tv["edge_activ"]), height + half))
    for poly in activ.each():
        piece = db.Region(poly)
        where = box_um(poly.bbox(), dbu)
        in_nw, off_nw = (piece - nwell).is_empty(), (piece & nwell).is_empty()
        in_psd, off_psd = (piece - psd).is_empty(), (piece & psd).is_empty()
        if off_nw and in_psd:
            kind, rail = "substrate", "ground"
        elif in_nw and off_psd:
            kind, rail = "NWell", "power"
        else:
            problems.append(f"Activ {where} is not a tie (a substrate tie lies in pSD off the NWell, "
                            f"an NWell tie in the NWell off pSD)")
            continue
        if not (piece - inner).is_empty():
            problems.append(f"{kind} tie Activ {where} within edge_activ {tv['edge_activ']} um of a side edge")
        cuts = cont & piece
        if cuts.is_empty():
            problems.append(f"{kind} tie {where} has no Cont")
            continue
        straps = m1.interacting(cuts)
        if not straps.interacting(db.Region(rail_box[rail])).count():
            other = "power" if rail == "ground" else "ground"
            wrong = straps.interacting(db.Region(rail_box[other])).count()
            problems.append(f"{kind} tie {where} does not reach the {rail_name[rail]} rail on Metal1"
                            + (f" (it reaches the {rail_name[other]} rail)" if wrong else ""))
            continue
        ties[kind] += 1
    stray = cont - activ
    if not stray.is_empty():
        problems.append(f"Cont off a tie at {region_um(stray, dbu)}")
    bare = cont - m1
    if not bare.is_empty():
        problems.append(f"Cont not under Metal1 at {region_um(bare, dbu)}")
    v.item("ties", problems, f"substrate ties {ties['substrate']}, NWell ties {ties['NWell']}, each on its rail"
           if activ.count() else "no Activ")

    # ---- rails
    problems = []
    for role in ("ground", "power"):
        gap = db.Region(rail_box[role]) - m1
        if not gap.is_empty():
            problems.append(f"{rail_name[role]} rail {box_um(rail_box[role], dbu)} lacks Metal1 at {region_um(gap, dbu)}")
    joined = m1.interacting(db.Region(rail_box["ground"])).interacting(db.Region(rail_box["power"]))
    if joined.count():
        problems.append(f"Metal1 joins the {ground[0]} and {power[0]} rails at {region_um(joined, dbu)}")
    em1 = d(tv["edge_m1"])
    for side, strip in (("left", db.Box(0, -half, em1, height + half)), ("right", db.Box(w - em1, -half, w, height + half))):
        odd = (m1 & db.Region(strip)) ^ (rails_region & db.Region(strip))
        if not odd.is_empty():
            problems.append(f"within edge_m1 {tv['edge_m1']} um of the {side} edge Metal1 is not exactly the rails: "
                            f"{region_um(odd, dbu)}")
    v.item("rails", problems, f"{ground[0]} and {power[0]} {tv['rail_width']} um wide, edge to edge, apart")

    # ---- wells
    problems = []
    band = db.Region(db.Box(0, d(tv["nwell_bottom"]), w, d(tv["nwell_top"])))
    odd = nwell ^ band
    if not odd.is_empty():
        problems.append(f"NWell differs from the band {um(0, dbu)}..{um(w, dbu)} x {tv['nwell_bottom']}.."
                        f"{tv['nwell_top']} um at {region_um(odd, dbu)}")
    eps = d(tv["edge_psd"])
    for side, strip in (("left", db.Box(0, -half, eps, height + half)), ("right", db.Box(w - eps, -half, w, height + half))):
        want = db.Region(db.Box(strip.left, d(tv["psd_bottom"]), strip.right, d(tv["psd_top"])))
        odd = (psd & db.Region(strip)) ^ want
        if not odd.is_empty():
            problems.append(f"within edge_psd {tv['edge_psd']} um of the {side} edge pSD is not exactly the band "
                            f"{tv['psd_bottom']}..{tv['psd_top']} um: {region_um(odd, dbu)}")
    v.item("wells", problems, "NWell band edge to edge, pSD band at both side edges")

    # ---- pins
    problems = []
    tl = layout.find_layer(*METAL1_TEXT)
    texts = []
    if tl is not None:
        texts = [(s.text_string, s.text.x, s.text.y) for s in top.shapes(tl).each() if s.is_text()]
    pin_shapes = region(METAL1_PIN, rec=False)
    for role in ("ground", "power"):
        name = rail_name[role]
        mine = [t for t in texts if t[0] == name]
        if len(mine) != 1:
            problems.append(f"{len(mine)} texts {name} on {METAL1_TEXT[0]}/{METAL1_TEXT[1]} in {cell}, not one")
            continue
        _, x, y = mine[0]
        rb = rail_box[role]
        at = f"({um(x, dbu)}, {um(y, dbu)})"
        if not rb.contains(db.Point(x, y)):
            problems.append(f"text {name} at {at} is not on the {name} rail {box_um(rb, dbu)}")
            continue
        spot = db.Region(db.Box(x, y, x, y).enlarged(1))
        under = pin_shapes.interacting(spot)
        if under.is_empty():
            problems.append(f"text {name} at {at} has no Metal1 pin shape ({METAL1_PIN[0]}/{METAL1_PIN[1]}) under it")
        elif not (under - db.Region(rb)).is_empty() or not (under - m1).is_empty():
            problems.append(f"pin shape of {name} {region_um(under, dbu)} is not inside the Metal1 of its rail {box_um(rb, dbu)}")
    extra = sorted({t[0] for t in texts} - set(rail_name.values()))
    if extra:
        problems.append(f"texts {', '.join(extra)} are no port of {cell}")
    spots = db.Region()
    for _, x, y in texts:
        spots.insert(db.Box(x, y, x, y).enlarged(1))
    lone = pin_shapes.not_interacting(spots)
    if not lone.is_empty():
        problems.append(f"pin shapes without a text at {region_um(lone, dbu)}")
    v.item("pins", problems, f"{power[0]} on the power rail, {ground[0]} on the ground rail")

    v.finish()


if __name__ == "__main__":
    main(sys.argv)
