#!/usr/bin/env bash
# Fails, naming it, when a tool or the kit that the flow uses is missing.
# usage: flow/check_tools.sh [tool ...]   (default: every tool of the flow)
set -u
tools=("$@")
[ ${#tools[@]} -gt 0 ] || tools=(magic netgen ngspice klayout iverilog vvp tclsh timeout gnuplot)
missing=0
for t in "${tools[@]}"; do
    if ! command -v "$t" >/dev/null 2>&1; then
        echo "check_tools: missing tool: $t (not on PATH)" >&2
        missing=1
    fi
done
if [ -z "${PYTHON_EXE:-}" ] || ! command -v "$PYTHON_EXE" >/dev/null 2>&1; then
    echo "check_tools: missing tool: PYTHON_EXE (a Python with the klayout module; PYTHON_EXE='${PYTHON_EXE:-}')" >&2
    missing=1
elif ! "$PYTHON_EXE" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "check_tools: missing tool: the klayout module in PYTHON_EXE=$PYTHON_EXE" >&2
    missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/ihp-sg13g2/libs.tech" ]; then
    echo "check_tools: missing kit: ihp-sg13g2 under PDK_ROOT='${PDK_ROOT:-}'; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2
    missing=1
fi
exit $missing
