"""Coverage of the row library's abutment array (whetstone-div
specification, §3: every ordered pair of row cells side by side in one row
between two tap cells; the kit's DRC then runs on it).

Reads the array's GDS as KLayout places it, not the list the array was made
from: each instance of TOP with its cell's DigiBnd (16/0) box where it
stands, grouped into rows by that box's y range and ordered by x. The row
cells it expects are the descriptions' (flow/cell/cell_info.tcl known
row_logic and row_physical) and the tap cell is the row template's
(config/row_template.tcl), so a list cut short anywhere upstream shows here.

It checks that
  - the rows stack from y = 0 one row height apart, odd rows mirrored about
    x (sharing their rail with the row below), the first cell of each row
    at x = 0 and every cell starting where the one before ends;
  - every row starts and ends with a tap, and no cell is unknown;
  - every row cell of the descriptions is placed;
  - for every ordered pair (A, B) of tapless row cells some row holds
    TAP A B TAP.
Prints one PASS line with the counts, or one FAIL line per kind of miss.

usage: $PYTHON_EXE check_row_abut.py ARRAY.gds TOP
Exit 0 on a pass, 1 naming what is missing or wrong (a missing or
unreadable file, a missing top cell, an unreadable description included).
"""
import os
import subprocess
import sys

import klayout.db as db

DIGIBND = (16, 0)
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def fail(msg):
    sys.exit(f"check_row_abut: FAIL: {msg}")


def tcl(script):
    """Standard output of tclsh running SCRIPT; fails on any error (tclsh
    reading a script from its input goes on after an error and exits 0, so
    the script is caught and exits 1 itself)."""
    script = f"if {{[catch {{\n{script}\n}} msg]}} {{ puts stderr $msg; exit 1 }}\n"
    try:
        out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=False)
    except OSError as e:
        fail(f"cannot run tclsh: {e}")
    if out.returncode != 0:
        fail(f"tclsh failed: {out.stderr.strip() or out.stdout.strip()}")
    return out.stdout


def expected():
    """(row cells of the descriptions, sorted; the template's tap cell; row height in um)."""
    info = os.path.join(ROOT, "flow", "cell", "cell_info.tcl")
    cells = set()
    for kind in ("row_logic", "row_physical"):
        try:
            out = subprocess.run(["tclsh", info, "known", kind], capture_output=True, text=True, check=False)
        except OSError as e:
            fail(f"cannot run tclsh: {e}")
        if out.returncode != 0:
            fail(f"the descriptions did not read: {out.stderr.strip()}")
        cells.update(out.stdout.split())
    template = os.path.join(ROOT, "config", "row_template.tcl")
    values = tcl(f"source {{{template}}}\nputs $::wsd::row::tap_cell\nputs [::wsd::row::value height]").split()
    if len(values) != 2:
        fail(f"the row template {template} gave {values}, not its tap cell and row height")
    tap, height = values
    if tap not in cells:
        fail(f"the template's tap cell {tap} is not a row cell of the descriptions")
    return sorted(cells), tap, float(height)


def rows_of(gds, top_name):
    """{(ylo, yhi): [(left, right, name, mirrored), ...] in x order} in database units, and the dbu."""
    if not os.path.isfile(gds):
        fail(f"no array GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        fail(f"cannot read {gds}: {e}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"no cell {top_name} in {gds}")
    bnd = layout.layer(*DIGIBND)
    rows = {}
    for inst in top.each_inst():
        if inst.is_regular_array():
            fail(f"{top_name}: an instance array of {inst.cell.name}: every cell is placed on its own here")
        box = inst.cell.bbox_per_layer(bnd)
        if box.empty():
            fail(f"{top_name}: instance of {inst.cell.name} has no DigiBnd 16/0")
        box = box.transformed(inst.trans)
        rows.setdefault((box.bottom, box.top), []).append((box.left, box.right, inst.cell.name, inst.trans.is_mirror()))
    if not rows:
        fail(f"{top_name} holds no instance")
    for cells in rows.values():
        cells.sort()
    return rows, layout.dbu


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    gds, top = argv[1], argv[2]
    cells, tap, height_um = expected()
    rows, dbu = rows_of(gds, top)
    height = round(height_um / dbu)
    tapless = [c for c in cells if c != tap]
    problems = []
    placed = set()
    pairs = set()
    instances = 0
    for i, ((ylo, yhi), row) in enumerate(sorted(rows.items())):
        instances += len(row)
        if (ylo, yhi) != (i * height, (i + 1) * height):
            problems.append(f"row {i} spans y {ylo * dbu:.3f} .. {yhi * dbu:.3f} um, not {i * height_um:.3f} .. {(i + 1) * height_um:.3f}")
        if any(m != (i % 2 == 1) for _, _, _, m in row):
            problems.append(f"row {i}: every cell must be {'mirrored' if i % 2 else 'upright'} (rows alternate, sharing their rails)")
        x = 0
        for left, right, name, _ in row:
            if left != x:
                problems.append(f"row {i}: {name} starts at x {left * dbu:.3f} um, the cell before it ends at {x * dbu:.3f}: not abutted")
            x = right
        names = [c[2] for c in row]
        unknown = sorted(set(names) - set(cells))
        if unknown:
            problems.append(f"row {i}: {', '.join(unknown)} not a row cell of the descriptions")
        placed.update(names)
        if names[0] != tap or names[-1] != tap:
            problems.append(f"row {i} does not start and end with {tap}")
        taps = [k for k, n in enumerate(names) if n == tap]
        for a, b in zip(taps, taps[1:]):
            between = names[a + 1:b]
            if len(between) == 2:
                pairs.add(tuple(between))
    missing_cells = [c for c in cells if c not in placed]
    if missing_cells:
        problems.append(f"never placed: {', '.join(missing_cells)}")
    want = [(a, b) for a in tapless for b in tapless]
    missing = [p for p in want if p not in pairs]
    if missing:
        shown = "; ".join(f"{a} {b}" for a, b in missing[:6])
        problems.append(f"{len(missing)} of {len(want)} ordered pairs of tapless row cells are not side by side between two "
                        f"{tap} cells (first: {shown})")
    if problems:
        for p in problems:
            print(f"check_row_abut: FAIL: {top}: {p}")
        sys.exit(1)
    print(f"check_row_abut: PASS: {top}: {len(rows)} rows, {instances} instances; all {len(want)} ordered pairs of the "
          f"{len(tapless)} tapless row cells of the descriptions stand side by side between two {tap} cells, "
          f"every cell abutted, odd rows mirrored")


if __name__ == "__main__":
    main(sys.argv)
