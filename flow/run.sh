#!/usr/bin/env bash
# coulna_ctrl through the kit's stock openroad flow, then its slack and violations as figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
rm -rf "$work" && mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" COULNA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
FLOW_RESULTS="$work/results/ihp-sg13g2/coulna_ctrl/base" \
FLOW_REPORTS="$work/reports/ihp-sg13g2/coulna_ctrl/base" \
FLOW_PLATFORM="$FLOW_HOME/platforms/ihp-sg13g2" \
  openroad -exit -no_init "$root/flow/report.tcl" > report.log 2>&1 || { tail -20 report.log; exit 1; }
grep -E '^[a-z_]+ = -?[0-9.]+$' report.log
grep -q '^slack_ns = ' report.log && grep -q '^violations = ' report.log
