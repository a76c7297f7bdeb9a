#!/usr/bin/env bash
# Flow bench: the control logic through the stock OpenROAD flow on sky130hd, timed at slow and fast
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk

fail() { echo "flow: $*" >&2; exit 1; }

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }

start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

for tool in openroad yosys sta make jq; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$config" ] || fail "$config is missing"

# every run starts from nothing
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home" "$work/flow.log"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"

# The flow runs from the bench's folder with a home of its own there, because yosys, KLayout and the
# OpenROAD GUI keep state under HOME and /tmp. Python keeps no byte code, so FLOW_HOME stays untouched.
(
  cd "$work"
  export HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime PYTHONDONTWRITEBYTECODE=1
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" \
    finish
) > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

logs=$work/logs/sky130hd/safiq_ctrl/base
reports=$work/reports/sky130hd/safiq_ctrl/base

# one figure from a stage's metrics
metric() {
  local file=$1 key=$2 value
  [ -f "$file" ] || fail "$file is missing"
  value=$(jq -er --arg key "$key" '.[$key] | numbers' "$file") || fail "$file has no number for $key"
  echo "$value"
}

setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)

# Derates as the final session holds them. A line without a type covers cell and net delays.
constraints=$reports/6_final_session.sdc
[ -f "$constraints" ] || fail "$constraints is missing"
derate=$(awk '
  /^set_timing_derate/ {
    side = ""; factor = ""; typed = 0; cell = 0; net = 0
    for (i = 2; i <= NF; i++) {
      if ($i == "-early") side = "early"
      else if ($i == "-late") side = "late"
      else if ($i == "-cell_delay") { cell = 1; typed = 1 }
      else if ($i == "-net_delay") { net = 1; typed = 1 }
      else if ($i == "-cell_check") typed = 1
      else if ($i ~ /^[0-9.]+$/) factor = $i
    }
    if (side == "" || factor == "") { bad = 1; next }
    if ($NF != factor) { bad = 1; next }
    if (!typed) { cell = 1; net = 1 }
    margin = side == "early" ? 1 - factor : factor - 1
    if (cell) { key = side " cell"; if (!(key in worst) || margin < worst[key]) worst[key] = margin }
    if (net)  { key = side " net";  if (!(key in worst) || margin < worst[key]) worst[key] = margin }
  }
  END {
    if (bad) exit 1
    n = split("early cell,late cell,early net,late net", keys, ",")
    for (i = 1; i <= n; i++) {
      if (!(keys[i] in worst)) exit 1
      if (i == 1 || worst[keys[i]] < least) least = worst[keys[i]]
    }
    printf "%.2f\n", 100 * least
  }' "$constraints") || fail "$constraints has no global early and late derate on both cells and nets"

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
echo "route_violations = $violations"
echo "cells = $cells"
echo "area_um2 = $area"
echo "flow_cpu_s = $(calc "($end_cpu - $start_cpu) / $(getconf CLK_TCK)")"
