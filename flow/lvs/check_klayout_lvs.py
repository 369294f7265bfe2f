#!/usr/bin/env python3
"""Decide a KLayout LVS run from its log and its .lvsdb (whetstone-div specification, §8.2).

Usage: check_klayout_lvs.py --log LOG --lvsdb LVSDB --topcell NAME

The kit's run_lvs.py exits 0 on a mismatch, so its status is not used. Pass
(exit 0) only when both hold:
  - the deck's log has "Congratulations! Netlists match." and no
    "Netlists don't match";
  - the .lvsdb cross-reference has the top cell paired with its schematic
    circuit, and every circuit, device, net and pin pair has both sides and
    status Match (MatchWithWarning fails: an ambiguity was guessed), with at
    least one device and the same device count on both sides of each pair.
Exit 1 otherwise (missing or unreadable file included); 2 on a usage error.
"""

import argparse
import os
import sys

PASS_LINE = "Congratulations! Netlists match."
FAIL_LINE = "Netlists don't match"


class GateError(Exception):
    pass


def check_log(path):
    if not os.path.isfile(path):
        raise GateError(f"LVS log not found: {path}")
    with open(path, errors="replace") as fh:
        text = fh.read()
    if FAIL_LINE in text:
        raise GateError(f"log reports a mismatch ({FAIL_LINE!r}): {path}")
    if PASS_LINE not in text:
        raise GateError(f"log has no {PASS_LINE!r} line (comparison did not finish or failed): {path}")


def name_of(obj):
    if obj is None:
        return "(none)"
    for attr in ("expanded_name", "name"):
        if hasattr(obj, attr):
            value = getattr(obj, attr)
            return value() if callable(value) else value
    return str(obj)


def check_lvsdb(path, topcell):
    try:
        import klayout.db as kdb
    except ImportError as exc:
        raise GateError(f"klayout Python module not importable by {sys.executable}: {exc}")
    if not os.path.isfile(path):
        raise GateError(f"LVS database not found: {path}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as exc:  # the reader raises RuntimeError on a garbled file
        raise GateError(f"cannot read LVS database {path}: {exc}")
    xref = lvs.xref()
    if xref is None:
        raise GateError(f"LVS database has no cross-reference (comparison not run): {path}")
    S = kdb.NetlistCrossReference
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise GateError(f"LVS database cross-reference is empty: {path}")

    top_pair = None
    for cp in pairs:
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            raise GateError(f"circuit {name_of(a)} / {name_of(b)} has no counterpart")
        if cp.status() != S.Match:
            raise GateError(f"circuit pair {a.name} / {b.name} has status {cp.status()}")
        # The CDL reader upper-cases circuit names.
        if a.name == topcell and b.name.upper() == topcell.upper():
            top_pair = cp
    if top_pair is None:
        raise GateError(f"top cell {topcell!r} is not among the compared circuits "
                        f"{[name_of(cp.first()) for cp in pairs]}")

    counts = {}
    for kind, it in (("device", xref.each_device_pair), ("net", xref.each_net_pair),
                     ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
        n = 0
        for cp in pairs:
            for pp in it(cp):
                a, b = pp.first(), pp.second()
                if a is None or b is None:
                    raise GateError(f"{kind} {name_of(a)} / {name_of(b)} in {cp.first().name} "
                                    "has no counterpart")
                if pp.status() != S.Match:
                    raise GateError(f"{kind} pair {name_of(a)} / {name_of(b)} in {cp.first().name} "
                                    f"has status {pp.status()}")
                n += 1
        counts[kind] = n

    # Hierarchical layouts may keep devices in sub-circuits: count over all pairs.
    n_layout = n_schem = 0
    for cp in pairs:
        na = sum(1 for _ in cp.first().each_device())
        nb = sum(1 for _ in cp.second().each_device())
        if na != nb:
            raise GateError(f"device counts differ in {cp.first().name}: layout {na}, schematic {nb}")
        n_layout += na
        n_schem += nb
    if n_layout == 0:
        raise GateError("no devices compared")
    return counts, n_layout


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--log", required=True)
    ap.add_argument("--lvsdb", required=True)
    ap.add_argument("--topcell", required=True)
    args = ap.parse_args(argv)
    try:
        check_log(args.log)
        counts, n_dev = check_lvsdb(args.lvsdb, args.topcell)
    except GateError as exc:
        print(f"KLayout LVS gate FAIL: {exc}", file=sys.stderr)
        return 1
    print(f"KLayout LVS gate PASS: {args.topcell}: {n_dev} devices; matched pairs: "
          + ", ".join(f"{k} {v}" for k, v in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
