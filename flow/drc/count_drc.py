#!/usr/bin/env python3
"""Count the violations in a KLayout DRC report database (.lyrdb) and gate on them.

whetstone-div specification, §8.1: the kit's full deck (extra rules on), zero
errors per cell. The limit is drc_errors_max in config/limits.tcl.

Usage: count_drc.py [--topcell NAME] [--summary FILE] [--limits FILE] REPORT.lyrdb

Prints every category that holds items with its count, then the total.
Exit 0 only when the report parsed, declares the categories of every rule
class of the main and the extra-rule deck (RULE_CLASSES: none switched off),
names the expected top cell, every item belongs to a
declared category, and the item count is <= drc_errors_max. Exit 1 otherwise
(missing, truncated or garbled file included); exit 2 on a usage error.
"""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

# Category names that only appear when a deck, or a class of its rules, really
# ran. The kit's run_drc.py declares every category of a deck or class it runs,
# whatever the layout holds (862 in a clean run of kit 0.3.0, the same for every
# cell), and drops a class's categories when the class is switched off. §8.1
# allows --no_density alone, so a report without one class's markers comes
# from a run that waived that class. Each class: (markers, what drops it).
RULE_CLASSES = (
    ("main-deck", ("Act.a", "Gat.a", "Cnt.a", "M1.a", "M1.b"),
     "not a full kit DRC report"),
    ("extra-rule", ("NW.a", "Act.d", "Gat.c", "Cnt.h", "pSD.k", "M1.c1"),
     "the extra rules did not run (--disable_extra_rules)"),
    ("FEOL", ("Act.b", "Gat.b", "Cnt.b", "pSD.c"), "the FEOL rules did not run (--no_feol)"),
    ("BEOL", ("M1.d", "V1.a", "M2.a"), "the BEOL rules did not run (--no_beol)"),
    ("offgrid", ("metal1_drw_Offgrid", "activ_drw_Offgrid", "gatpoly_drw_Offgrid"),
     "the 5 nm grid checks did not run (--no_offgrid)"),
    ("angle", ("metal1_drw_Angle45", "cont_drw_Angle90", "activ_drw_Acute"),
     "the angle checks did not run (--no_angle)"),
    ("recommended", ("Pad.aR", "Pad.bR"), "the recommended rules did not run (--no_recommended)"),
    ("forbidden-layer", ("forbidden.baspoly", "forbidden.nodrc"), "the forbidden-layer rules did not run"),
    ("pin", ("Pin.a", "Pin.e"), "the pin rules did not run"),
)

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


class GateError(Exception):
    pass


def read_drc_limit(limits_file):
    """drc_errors_max from the project's Tcl limits dict (read by tclsh, not re-parsed)."""
    if not os.path.isfile(limits_file):
        raise GateError(f"limits file not found: {limits_file}")
    script = (
        "source [lindex $argv 0]\n"
        "if {![info exists ::wsd::limits] || ![dict exists $::wsd::limits drc_errors_max]} "
        "{puts stderr {drc_errors_max missing}; exit 1}\n"
        "puts [dict get $::wsd::limits drc_errors_max]\n"
    )
    try:
        proc = subprocess.run(["tclsh", "/dev/stdin", limits_file], input=script,
                              capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        raise GateError("tclsh not found on PATH (needed to read config/limits.tcl)")
    if proc.returncode != 0:
        raise GateError(f"cannot read drc_errors_max from {limits_file}: {proc.stderr.strip()}")
    value = proc.stdout.strip()
    try:
        limit = int(value)
    except ValueError:
        raise GateError(f"drc_errors_max in {limits_file} is not an integer: {value!r}")
    if limit < 0:
        raise GateError(f"drc_errors_max in {limits_file} is negative: {limit}")
    return limit


def declared_categories(element, prefix=""):
    """Names of all categories, sub-categories as 'parent.child' (KLayout's path form)."""
    names = []
    for cat in element.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise GateError("a <category> has no <name>")
        full = prefix + name
        names.append(full)
        sub = cat.find("categories")
        if sub is not None:
            names.extend(declared_categories(sub, full + "."))
    return names


def count_report(path, topcell=None):
    """Return (ordered category names, {category: item count}, top cell name)."""
    if not os.path.isfile(path):
        raise GateError(f"DRC report not found: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise GateError(f"DRC report is not valid XML (truncated or garbled?): {path}: {exc}")
    if root.tag != "report-database":
        raise GateError(f"not a KLayout report database (root <{root.tag}>): {path}")

    cats_el = root.find("categories")
    if cats_el is None:
        raise GateError(f"report has no <categories> section: {path}")
    names = declared_categories(cats_el)
    if not names:
        raise GateError(f"report declares no categories (deck did not run?): {path}")
    if len(set(names)) != len(names):
        raise GateError(f"report declares a category twice: {path}")
    for rule_class, markers, why in RULE_CLASSES:
        missing = [m for m in markers if m not in names]
        if missing:
            raise GateError(f"report lacks {rule_class} categories {missing}: {why}; "
                            "whetstone-div specification, §8.1 runs the full deck with --no_density alone")

    top = (root.findtext("top-cell") or "").strip()
    if topcell is not None and top != topcell:
        raise GateError(f"report is for top cell {top!r}, expected {topcell!r}")

    items_el = root.find("items")
    if items_el is None:
        raise GateError(f"report has no <items> section: {path}")
    counts = {n: 0 for n in names}
    for item in items_el:
        if item.tag != "item":
            raise GateError(f"unexpected <{item.tag}> inside <items>")
        cat = item.findtext("category")
        if cat is None or not cat.strip():
            raise GateError("an <item> has no <category>")
        # KLayout quotes each path element: 'M1.b' or 'parent'.'child'.
        key = cat.strip().replace("'", "")
        if key not in counts:
            raise GateError(f"an item names undeclared category {cat.strip()!r}")
        counts[key] += 1
    return names, counts, top


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("report")
    ap.add_argument("--topcell", help="fail unless the report's <top-cell> is this name")
    ap.add_argument("--summary", help="also write the category counts to this text file")
    ap.add_argument("--limits", default=os.path.join(ROOT, "config", "limits.tcl"))
    args = ap.parse_args(argv)

    try:
        limit = read_drc_limit(args.limits)
        names, counts, top = count_report(args.report, args.topcell)
    except GateError as exc:
        print(f"DRC gate FAIL: {exc}", file=sys.stderr)
        if args.summary:
            with open(args.summary, "w") as fh:
                fh.write(f"verdict FAIL\nreason {exc}\n")
        return 1

    total = sum(counts.values())
    violated = [n for n in names if counts[n] > 0]
    verdict = "PASS" if total <= limit else "FAIL"
    lines = [f"report {os.path.abspath(args.report)}", f"top_cell {top}",
             f"categories_declared {len(names)}", f"categories_violated {len(violated)}"]
    lines += [f"category {n} {counts[n]}" for n in violated]
    lines += [f"total {total}", f"drc_errors_max {limit}", f"verdict {verdict}"]
    print("\n".join(lines))
    if args.summary:
        with open(args.summary, "w") as fh:
            fh.write("\n".join(lines) + "\n")
    if verdict != "PASS":
        print(f"DRC gate FAIL: {total} violation(s) in {len(violated)} categories, "
              f"limit drc_errors_max = {limit}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
