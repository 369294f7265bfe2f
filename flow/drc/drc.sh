#!/usr/bin/env bash
# DRC gate, whetstone-div specification, §8.1: the kit's run_drc.py, full deck
# (extra rules on: never --disable_extra_rules), --no_density and no other
# class switched off, then count_drc.py parses the merged report and fails
# unless it declares the categories of every rule class (its RULE_CLASSES:
# a run with --no_offgrid, --no_angle, --no_feol, --no_beol or
# --no_recommended lacks some); run_drc.py's exit status alone is not
# trusted.
#
# Usage: flow/drc/drc.sh GDS TOPCELL RUNDIR
# Writes RUNDIR/run_drc.out (kit script output), RUNDIR/<gds stem>_<TOPCELL>_full.lyrdb,
# RUNDIR/drc_summary.txt. Exit 0 only on a parsed pass; 1 on any failure; 2 on usage.
set -u -o pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

fail() { echo "DRC gate FAIL: $*" >&2; exit 1; }

[ $# -eq 3 ] || { echo "usage: $0 GDS TOPCELL RUNDIR" >&2; exit 2; }
gds=$1 topcell=$2 rundir=$3

# The machine's default kit is another one; every kit path goes through PDK.
export PDK=ihp-sg13g2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
run_drc="$PDK_ROOT/$PDK/libs.tech/klayout/tech/drc/run_drc.py"
[ -f "$run_drc" ] || fail "kit DRC script not found: $run_drc"
[ -n "${PYTHON_EXE:-}" ] || fail "PYTHON_EXE is not set"
command -v "$PYTHON_EXE" >/dev/null 2>&1 || fail "PYTHON_EXE is not an executable: $PYTHON_EXE"
# run_drc.py starts 'klayout -b' from PATH for every deck.
command -v klayout >/dev/null 2>&1 || fail "klayout not found on PATH"
command -v tclsh >/dev/null 2>&1 || fail "tclsh not found on PATH (limits are read with it)"
[ -f "$gds" ] || fail "GDS not found: $gds"
[ -n "$topcell" ] || fail "empty TOPCELL"

mkdir -p "$rundir" || fail "cannot create run folder $rundir"
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
rundir=$(cd "$rundir" && pwd)
# Stale reports from an earlier run must not be counted.
rm -f "$rundir"/*.lyrdb "$rundir/drc_summary.txt" "$rundir/run_drc.out"

base=$(basename "$gds")
stem=${base%.*}                      # run_drc.py names reports after Path(gds).stem
report="$rundir/${stem}_${topcell}_full.lyrdb"

# --density_thr is also each deck's thread count; --mp=1 runs the main and the
# extra-rule deck one after the other and merges them into *_full.lyrdb.
start=$SECONDS
"$PYTHON_EXE" "$run_drc" --path="$gds" --topcell="$topcell" --run_mode=deep --mp=1 \
    --density_thr=1 --no_density --run_dir="$rundir" >"$rundir/run_drc.out" 2>&1
kit_rc=$?
echo "run_drc.py exit $kit_rc after $((SECONDS - start)) s (output in $rundir/run_drc.out)"

if [ ! -f "$report" ]; then
    tail -n 15 "$rundir/run_drc.out" >&2
    fail "merged full-deck report not written: $report (a crash, or the extra-rule deck did not run)"
fi
"$PYTHON_EXE" "$here/count_drc.py" --topcell "$topcell" --summary "$rundir/drc_summary.txt" "$report"
count_rc=$?
[ $count_rc -eq 0 ] || fail "violations counted in $report (see $rundir/drc_summary.txt)"
# A clean count with a failed kit run means something did not run to the end.
[ $kit_rc -eq 0 ] || fail "report counts clean but run_drc.py exited $kit_rc (see $rundir/run_drc.out)"
echo "DRC gate PASS: $topcell, report $report"
exit 0
