#!/bin/sh
# The calibration logic through the stock OpenROAD flow (ihp-sg13g2), then its figures:
# flow.violations (router DRC and antenna), flow.setup_slack_ns and flow.hold_slack_ns, worst of slow and fast.
# Outputs under build/flow/. Usage: flow/run.sh (from the project's root)
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=${FLOW_CORES:-2} \
  finish > "$WORK/flow.log" 2>&1 || { tail -30 "$WORK/flow.log"; echo "flow: the ORFS run failed (build/flow/flow.log)" >&2; exit 1; }
RESULTS=$WORK/results/ihp-sg13g2/cal_logic/base REPORTS=$WORK/reports/ihp-sg13g2/cal_logic/base \
  CAL_SDC="$ROOT/flow/constraint.sdc" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
  openroad -no_init -no_splash -exit "$ROOT/flow/figures.tcl" > "$WORK/figures.log" 2>&1 \
  || { tail -20 "$WORK/figures.log"; echo "flow: the figures could not be read (build/flow/figures.log)" >&2; exit 1; }
grep -E '^(flow\.)?[a-z_]+ = ' "$WORK/figures.log" | sed 's/^flow\.//'
echo "flow: $(( $(date +%s) - start )) s"
