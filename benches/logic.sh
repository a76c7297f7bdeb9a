#!/usr/bin/env bash
# Logic bench: the Verilated logic closed around the loop model, and the Icarus reset test
set -euo pipefail

bench=logic
source benches/lib/bench.sh
start_cpu=$(cpu_seconds)

curves=$root/tests/cases/model/ss_curves.fit
program=$root/model/build/safiq_logic_bench

# make finds both up to date after 'make all'
make -s -C "$root/model" all > "$work/build.log" 2>&1 || fail "model build failed, see $work/build.log"
[ -x "$program" ] || fail "$program is missing after the build"
[ -f "$curves" ] || fail "$curves is missing"

"$program" "$curves" > "$work/scenarios.log" 2>&1 || fail "the logic bench did not run to its end, see $work/scenarios.log"
cat "$work/scenarios.log"

make -s -C "$root/rtl" reset-test > "$work/reset.log" 2>&1 || fail "the reset test did not run, see $work/reset.log"
unknown=$(value reset_unknown_outputs < "$work/reset.log")
[[ $unknown =~ ^[0-9]+$ ]] || fail "the reset test printed no reset_unknown_outputs, see $work/reset.log"

# The logic's ports against the analog top's, through the wiring table of the logic's README
ports safiq_top > "$work/top_ports.txt"
"$root/rtl/top_wiring.sh" "$root/rtl/safiq_ctrl.sv" "$root/rtl/README.md" "$work/top_ports.txt" \
  > "$work/wiring.log" 2>&1 || fail "the wiring check did not run, see $work/wiring.log"
cat "$work/wiring.log"
grep -qE '^top_wiring_misses = [0-9]+$' "$work/wiring.log" || fail "the wiring check printed no top_wiring_misses"

for name in failures failures_in_reach scenarios unreachable_flagged; do
  grep -qE "^$name = [0-9]+$" "$work/scenarios.log" || fail "the logic bench printed no $name"
done
echo "reset_unknown_outputs = $unknown"

echo "logic_cpu_s = $(cpu_since "$start_cpu")"
