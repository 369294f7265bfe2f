#!/usr/bin/env bash
# KLayout LVS gate, whetstone-div specification, §8.2: the kit's run_lvs.py in
# deep mode on the GDS that DRC reads, against the M/R-prefixed CDL written from
# the cell's description (flow/cell/write_cdl.tcl).
# run_lvs.py exits 0 on a mismatch: check_klayout_lvs.py decides from the log
# and the .lvsdb. This deck compares W and L exactly and does not check the
# port order of the top cell (netgen_lvs.sh covers the order).
#
# Usage: flow/lvs/klayout_lvs.sh GDS CDL TOPCELL RUNDIR
# Writes RUNDIR/run_lvs.out and, named after the GDS, RUNDIR/<stem>.lvsdb,
# <stem>.log, <stem>_extracted.cir. Exit 0 only on a parsed match; 1 on any
# failure; 2 on usage.
set -u -o pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

fail() { echo "KLayout LVS gate FAIL: $*" >&2; exit 1; }

[ $# -eq 4 ] || { echo "usage: $0 GDS CDL TOPCELL RUNDIR" >&2; exit 2; }
gds=$1 cdl=$2 topcell=$3 rundir=$4

export PDK=ihp-sg13g2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
run_lvs="$PDK_ROOT/$PDK/libs.tech/klayout/tech/lvs/run_lvs.py"
[ -f "$run_lvs" ] || fail "kit LVS script not found: $run_lvs"
[ -n "${PYTHON_EXE:-}" ] || fail "PYTHON_EXE is not set"
command -v "$PYTHON_EXE" >/dev/null 2>&1 || fail "PYTHON_EXE is not an executable: $PYTHON_EXE"
# run_lvs.py starts 'klayout -b' from PATH.
command -v klayout >/dev/null 2>&1 || fail "klayout not found on PATH"
[ -f "$gds" ] || fail "GDS not found: $gds"
[ -f "$cdl" ] || fail "CDL not found: $cdl"
[ -n "$topcell" ] || fail "empty TOPCELL"

mkdir -p "$rundir" || fail "cannot create run folder $rundir"
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
cdl=$(cd "$(dirname "$cdl")" && pwd)/$(basename "$cdl")
rundir=$(cd "$rundir" && pwd)

base=$(basename "$gds")
stem=${base%%.*}                     # run_lvs.py uses basename.split(".")[0]
lvsdb="$rundir/$stem.lvsdb" log="$rundir/$stem.log"
rm -f "$lvsdb" "$log" "$rundir/${stem}_extracted.cir" "$rundir/run_lvs.out"

start=$SECONDS
"$PYTHON_EXE" "$run_lvs" --layout="$gds" --netlist="$cdl" --topcell="$topcell" \
    --run_mode=deep --run_dir="$rundir" >"$rundir/run_lvs.out" 2>&1
kit_rc=$?
echo "run_lvs.py exit $kit_rc after $((SECONDS - start)) s (output in $rundir/run_lvs.out)"

"$PYTHON_EXE" "$here/check_klayout_lvs.py" --log "$log" --lvsdb "$lvsdb" --topcell "$topcell" \
    || fail "no parsed match for $topcell (see $rundir/run_lvs.out)"
[ $kit_rc -eq 0 ] || fail "databases show a match but run_lvs.py exited $kit_rc (see $rundir/run_lvs.out)"
exit 0
