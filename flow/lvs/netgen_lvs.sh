#!/usr/bin/env bash
# netgen LVS gate, whetstone-div specification, §8.2: Magic's extraction
# (ext2spice lvs) against the schematic CDL written from the cell's
# description (flow/cell/write_cdl.tcl), with the kit's
# netgen setup (W and L within 1 %). netgen_prepare.tcl converts the CDL
# devices to netgen's X form and wraps TOPCELL by position on both sides so a
# port-order swap fails; check_netgen.tcl reads the output file (netgen exits
# 0 on a mismatch).
#
# Usage: flow/lvs/netgen_lvs.sh EXTRACTED_SPICE SCHEMATIC_CDL TOPCELL RUNDIR
# Writes RUNDIR/layout_wrapped.spice, RUNDIR/schematic_wrapped.spice,
# RUNDIR/netgen_lvs.out (comparison), RUNDIR/netgen.stdout. Exit 0 only on a
# parsed unique match; 1 on any failure; 2 on usage.
set -u -o pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

fail() { echo "netgen LVS gate FAIL: $*" >&2; exit 1; }

[ $# -eq 4 ] || { echo "usage: $0 EXTRACTED_SPICE SCHEMATIC_CDL TOPCELL RUNDIR" >&2; exit 2; }
ext=$1 sch=$2 topcell=$3 rundir=$4

export PDK=ihp-sg13g2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
setup="$PDK_ROOT/$PDK/libs.tech/netgen/$PDK"_setup.tcl
[ -f "$setup" ] || fail "kit netgen setup not found: $setup"
command -v netgen >/dev/null 2>&1 || fail "netgen not found on PATH"
command -v tclsh >/dev/null 2>&1 || fail "tclsh not found on PATH"
[ -f "$ext" ] || fail "extracted netlist not found: $ext"
[ -f "$sch" ] || fail "schematic netlist not found: $sch"
[ -n "$topcell" ] || fail "empty TOPCELL"

mkdir -p "$rundir" || fail "cannot create run folder $rundir"
rundir=$(cd "$rundir" && pwd)
out="$rundir/netgen_lvs.out"
rm -f "$out" "$rundir/netgen.stdout" "$rundir/layout_wrapped.spice" "$rundir/schematic_wrapped.spice"

wrap=$(tclsh "$here/netgen_prepare.tcl" "$ext" "$sch" "$topcell" "$rundir") || fail "cannot prepare the netlists"

start=$SECONDS
( cd "$rundir" && netgen -batch lvs "layout_wrapped.spice $wrap" "schematic_wrapped.spice $wrap" \
    "$setup" "$out" ) >"$rundir/netgen.stdout" 2>&1
ng_rc=$?
echo "netgen exit $ng_rc after $((SECONDS - start)) s (output in $out)"
[ $ng_rc -eq 0 ] || fail "netgen exited $ng_rc (see $rundir/netgen.stdout)"
tclsh "$here/check_netgen.tcl" "$out" "$topcell" "$wrap" || exit 1
exit 0
