#!/usr/bin/env bash
# Logic bench: the Verilated logic closed around the loop model, and the Icarus reset test
set -euo pipefail

root=$(pwd)
curves=$root/tests/cases/model/ss_curves.fit
bench=$root/model/build/safiq_logic_bench
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() { echo "logic: $*" >&2; exit 1; }

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }

start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

# make finds both up to date after 'make all'
make -s -C "$root/model" all > "$work/build.log" 2>&1 || fail "model build failed, see $work/build.log"
[ -x "$bench" ] || fail "$bench is missing after the build"
[ -f "$curves" ] || fail "$curves is missing"

"$bench" "$curves" > "$work/scenarios.log" 2>&1 || fail "the logic bench did not run to its end, see $work/scenarios.log"
cat "$work/scenarios.log"

make -s -C "$root/rtl" reset-test > "$work/reset.log" 2>&1 || fail "the reset test did not run, see $work/reset.log"
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log" | tail -n 1)
[ -n "$unknown" ] || fail "the reset test printed no reset_unknown_outputs, see $work/reset.log"

for name in failures scenarios unreachable_flagged; do
  grep -qE "^$name = [0-9]+$" "$work/scenarios.log" || fail "the logic bench printed no $name"
done
echo "reset_unknown_outputs = $unknown"

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "logic_cpu_s = $(calc "($end_cpu - $start_cpu) / $(getconf CLK_TCK)")"
