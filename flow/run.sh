#!/usr/bin/env bash
# Sequencer through the stock ORFS flow to 6_final.odb, then routed timing at the slow and the fast corner
set -euo pipefail

root=$(pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR/flow"
else
    work="$root/build/flow"
fi
flow="$root/flow"
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
logs="$work/logs/ihp-sg13g2/glacol_seq/base"
reports="$work/reports/ihp-sg13g2/glacol_seq/base"
results="$work/results/ihp-sg13g2/glacol_seq/base"

# The flow's own log holds lines like 'Number of violations = 12', so it never reaches stdout.
rm -rf "$work"
mkdir -p "$work"
TIMEFORMAT='flow took %R s of wall time and %U s user, %S s system CPU'
if ! time make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" | sed 's/=/:/g'
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# one corner a session, as sign-off times it
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    if ! GLACOL_LIBERTY="$lib/sg13g2_stdcell_$corner.lib" GLACOL_ODB="$results/6_final.odb" \
            GLACOL_SPEF="$results/6_final.spef" GLACOL_SDC="$flow/constraint.sdc" \
            openroad -exit -no_init -no_splash -threads 1 "$flow/timing.tcl" > "$work/timing_${corner%%_*}.log" 2>&1; then
        echo "timing at $corner failed, log in $work/timing_${corner%%_*}.log" >&2
        exit 1
    fi
done

# violations: the router's final DRC markers, antenna nets after routing, and unrouted nets
python3 "$flow/figures.py" --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
    --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"
