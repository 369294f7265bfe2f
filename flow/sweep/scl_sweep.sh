#!/bin/bash
# Sizing sweep of an SCL cell through the flow (issue 6): for each point of
# POINTS ("name|key value ..." per line) rebuild and extract the cell
# (make pex) and run the SCL bench (flow/sim/scl_bench.tcl) at typ and slow,
# the toggle-rate search in 9 bisection steps (74 MHz) between 2 and 34 GHz.
# Prints one line per point: name|params|size|corner figures ...
#   bash flow/sweep/scl_sweep.sh CELL POINTS RUNDIR [JOBS]
set -u
cell=$1; points=$2; rundir=$3; jobs=${4:-2}
root=$(cd "$(dirname "$0")/../.." && pwd)
export PDK=ihp-sg13g2
mkdir -p "$rundir"
point() {
    local name=$1 params=$2
    cd "$root" || exit 1
    make pex CELL="$cell" CELL_PARAMS="$params" > "$rundir/$name.make.log" 2>&1 \
        || { echo "$name|$params|make pex FAILED (see $rundir/$name.make.log)"; return; }
    local sz; sz=$(tclsh flow/cell/cell_info.tcl sizing "$cell" "$params")
    local size; size=$(grep -o 'size width [0-9.]* height [0-9.]*' "build/$cell/$sz/layout/draw.log")
    local c
    for c in typ_1p20V_25C slow_1p08V_125C; do
        tclsh flow/sim/scl_bench.tcl --cell "$cell" --params "$params" \
            --netlist "build/$cell/$sz/extract/${cell}_pex.spice" --corner $c \
            --rundir "$rundir/$name/$c" --fmax-lo 2e9 --fmax-hi 34e9 --fmax-steps 9 \
            > "$rundir/$name.$c.log" 2>&1 &
    done
    wait
    local out="$name|$params|$size"
    for c in typ_1p20V_25C slow_1p08V_125C; do
        local r=$rundir/$name/$c/results.tcl
        if [ -s "$r" ]; then
            out="$out|$c $(grep -E '^(fmax_Hz|swing_V|supply_A) ' "$r" | awk '{printf "%s=%s ", $1, $2}')"
        else
            out="$out|$c FAIL $(grep -h FAIL "$rundir/$name.$c.log" | head -1)"
        fi
    done
    echo "$out"
}
export -f point; export cell rundir root
grep -v '^#' "$points" | grep . | xargs -P "$jobs" -I{} bash -c 'IFS="|" read n p <<< "{}"; point "$n" "$p"'
