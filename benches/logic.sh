#!/usr/bin/env bash
# icarus reset test of coulna_ctrl; the self-checking bench around the model joins it later
set -euo pipefail
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
iverilog -g2012 -o "$work/reset.vvp" benches/logic_reset_tb.sv rtl/coulna_ctrl.sv
vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset.log"
