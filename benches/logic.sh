#!/usr/bin/env bash
set -euo pipefail
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

fail() {
  echo "error: $*" >&2
  exit 1
}

iverilog -g2012 -o "$work/logic.vvp" benches/logic_tb.sv model/coulna_model.sv rtl/coulna_ctrl.sv \
  || fail "the self-checking bench does not compile"
vvp -n "$work/logic.vvp" +coulna_parameters=model/parameters/tt.txt > "$work/logic.log" || fail "the self-checking bench stopped, see $work/logic.log"
grep '^fail ' "$work/logic.log" || true
grep -E '^(checks|failures) = [0-9]+$' "$work/logic.log" || true
grep -qE '^failures = [0-9]+$' "$work/logic.log" || fail "the self-checking bench printed no failures line"

iverilog -g2012 -o "$work/reset.vvp" benches/logic_reset_tb.sv rtl/coulna_ctrl.sv \
  || fail "the reset test does not compile"
vvp -n "$work/reset.vvp" > "$work/reset.log" || fail "the reset test stopped, see $work/reset.log"
grep -E '^(reset_samples|unknown_outputs) = [0-9]+$' "$work/reset.log" || true
grep -qE '^unknown_outputs = [0-9]+$' "$work/reset.log" || fail "the reset test printed no unknown_outputs line"
