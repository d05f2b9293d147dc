#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
python=${PYTHON:-python3}
fit="$python $root/benches/model/fit.py"
mkdir -p "$work"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

fail() {
  echo "error: $*" >&2
  exit 1
}

coils=$($fit coils spice/coulna_analog.spice) || fail "no coils in spice/coulna_analog.spice"
resistor=$($fit resistor "$netlist") || fail "no beta multiplier resistor in $netlist"
read -r bias_node bias_w bias_l bias_b <<< "$resistor"

# deck NAME: the title, the corner, the cells and the coils, then the deck's body
deck() {
  {
    head -n 1 "benches/model/$1.sp"
    echo "$coils"
    echo ".include $header"
    echo ".include $netlist"
    if [ "$1" = reference ]; then
      # the rf bench's circuit and trim search, so the reference has its corner and bias
      sed -n '2,/^\.control/p' benches/rf.sp | sed '$d'
    fi
    tail -n +2 "benches/model/$1.sp"
  } | sed -e "s|\$ROOT|$root|g" -e "s|\$BIAS_NODE|$bias_node|g" -e "s|\$BIAS_W|$bias_w|g" \
          -e "s|\$BIAS_L|$bias_l|g" -e "s|\$BIAS_B|$bias_b|g" > "$work/$1.sp"
}

simulate() {
  (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1) || fail "ngspice failed on $1.sp, see $work/$1.log"
  if grep -q '^Error\|^ERROR\|rror: ' "$work/$1.log"; then
    grep '^Error\|^ERROR\|rror: ' "$work/$1.log" | head -n 5 >&2
    fail "ngspice reported errors in $work/$1.log"
  fi
}

# block runs and the transistor reference, two at a time
for name in blocks bias reference; do
  deck "$name"
done
simulate blocks &
blocks_job=$!
simulate reference
wait "$blocks_job" || fail "block run failed"
simulate bias

# fit and the model
$fit fit "$temp" "$work/blocks.log" "$work/bias.log" > "$work/model_parameters.txt" \
  || fail "the block runs could not be fitted"
iref=$(sed -n 's/^reference_current = //p' "$work/bias.log")
[ -n "$iref" ] || fail "no reference current in $work/bias.log"
iverilog -g2012 -o "$work/model.vvp" model/coulna_model.sv rtl/coulna_ctrl.sv benches/model/model_tb.sv
vvp -n "$work/model.vvp" "+coulna_parameters=$work/model_parameters.txt" "+iref=$iref" > "$work/model.log" \
  || fail "the model stopped, see $work/model.log"
grep -q '^model_gain_max_db = ' "$work/model.log" || fail "the model printed no gain, see $work/model.log"

$fit compare "$work/model.log" "$work/reference.log"

# the fitted figures that set the gain
awk '$1 ~ /^(slope_factor|unit_gain|copy1_ratio|copy2_ratio|stage1_transfer1|stage2_transfer1|tank1_re|tank1_im|tank2)$/ {
  print "fit_" $1 " = " $2 }' "$work/model_parameters.txt"
