#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : stock OpenROAD flow on band select, and its figures
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
design=ihp-sg13g2/nowtune_bandsel/base

for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Yosys's abc can hang under a long TMPDIR, as signoff's run folders are.
export TMPDIR=/tmp
export NOWTUNE_ROOT=$root

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ---- flow to the final layout ----------------------------------------------------
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "flow failed; log in $work/flow.log" >&2
    exit 1
fi

# ---- timing at both corners, violations and crossings ---------------------------
if ! FLOW_RESULTS=$work/results/$design FLOW_REPORTS=$work/reports/$design \
        FLOW_FIGURES=$work/figures.txt \
        SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -no_init -exit "$root/flow/report.tcl" > report.log 2>&1; then
    tail -30 report.log >&2
    echo "flow report failed; log in $work/report.log" >&2
    exit 1
fi

cd "$root"
"${PYTHON:-python3}" -m meas.flow "$work/figures.txt"
