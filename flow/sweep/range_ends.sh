#!/bin/bash
# Every end of every stated parameter range through the layout, DRC and both
# LVS gates (whetstone-div specification, §4, version 3: "every range a
# cell's description states is drawable; the generator draws each range
# end and the result passes DRC and both LVS"): for each line of
# `tclsh flow/cell/cell_info.tcl range_ends`, `make drc lvs CELL=<cell>
# CELL_PARAMS='<key> <value>'` in this tree (its own run folder per sizing),
# JOBS at a time. Writes the report REPORT (markdown: one row per end, the
# command and date) and exits 1 when any end fails. ENDS, a file of such
# lines, runs those ends alone (tests/ranges.test runs the script so).
#   bash flow/sweep/range_ends.sh REPORT [JOBS [ENDS]]
set -u
report=$1; jobs=${2:-2}; ends=${3:-}
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
export PDK=ihp-sg13g2
logs=$root/build/range_ends
rm -rf "$logs" && mkdir -p "$logs"
if [ -n "$ends" ]; then
    [ -r "$ends" ] || { echo "range_ends: no file $ends"; exit 1; }
    grep . "$ends" > "$logs/ends.txt"
else
    tclsh flow/cell/cell_info.tcl range_ends > "$logs/ends.txt" || { echo "range_ends: the ends could not be listed"; exit 1; }
fi
[ -s "$logs/ends.txt" ] || { echo "range_ends: no range end to draw"; exit 1; }
one() {
    local cell=$1 key=$2 value=$3
    local log="$logs/${cell}_${key}_${value}.log"
    if make --no-print-directory drc lvs CELL="$cell" CELL_PARAMS="$key $value" > "$log" 2>&1; then
        echo "| $cell | $key | $value | pass |"
    else
        local why; why=$(grep -E 'FAIL|rror|no place|hits' "$log" | head -1 | tr '|' '/' | cut -c1-160)
        echo "| $cell | $key | $value | FAIL: ${why:-see $log} |"
    fi
}
export -f one; export logs
n=$(wc -l < "$logs/ends.txt")
echo "range_ends: $n ends, $jobs at a time"
xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ < "$logs/ends.txt" | sort > "$logs/rows.txt"
{
    echo "# Parameter range ends through DRC and both LVS"
    echo
    echo "Every end of every parameter range the cells' descriptions state (whetstone-div specification, §4, version 3), drawn and run through \`make drc lvs CELL=<cell> CELL_PARAMS='<key> <value>'\`: the kit's DRC (--no_density), the kit's KLayout LVS and netgen. A parameter the layout does not depend on (ib) draws the default layout."
    echo
    echo "| cell | parameter | value | verdict |"
    echo "|---|---|---|---|"
    cat "$logs/rows.txt"
    echo
    echo "Command: \`bash flow/sweep/range_ends.sh $report $jobs${ends:+ $ends}\`, run $(date -u +%Y-%m-%d) (UTC)."
} > "$report"
fails=$(grep -c 'FAIL' "$logs/rows.txt")
echo "range_ends: $n ends, $fails failed; wrote $report"
[ "$fails" -eq 0 ]
