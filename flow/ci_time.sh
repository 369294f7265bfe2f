#!/usr/bin/env bash
# The CI time of the whetstone-div specification, §8 ("CI ends within 60
# minutes on a machine of 2 cores"), read from config/limits.tcl
# (ci_minutes_max, ci_cores): prints the time since START and the limit;
# exit 1 when it is over the limit or the limit cannot be read.
#   bash flow/ci_time.sh START_EPOCH_S [NOW_EPOCH_S [LIMITS_FILE]]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
start=${1:-}
now=${2:-$(date +%s)}
limits=${3:-$root/config/limits.tcl}
case "$start$now" in
    ''|*[!0-9]*) echo "ci_time: usage: bash flow/ci_time.sh START_EPOCH_S [NOW_EPOCH_S [LIMITS_FILE]]"; exit 2 ;;
esac
read -r max cores < <(printf 'source {%s}\nputs "[dict get $::wsd::limits ci_minutes_max] [dict get $::wsd::limits ci_cores]"\n' "$limits" | tclsh 2>/dev/null)
case "${max:-}${cores:-}" in
    ''|*[!0-9]*) echo "ci_time: FAIL: ci_minutes_max and ci_cores not readable from $limits"; exit 1 ;;
esac
elapsed=$(( now - start ))
echo "ci: took $elapsed s on $(nproc) cores; the specification's limit (§8): $max minutes on $cores cores"
if [ "$elapsed" -gt $(( max * 60 )) ]; then
    echo "ci: FAIL: over the CI time of config/limits.tcl"
    exit 1
fi
exit 0
