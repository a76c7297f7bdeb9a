#!/usr/bin/env bash
# Model and loop benches: block fits at the corner, then the loop model or the transistor loop
set -euo pipefail

mode=${1:?usage: pll.sh model|loop}
case $mode in model|loop) ;; *) echo "pll: unknown mode $mode" >&2; exit 1 ;; esac
bench=$mode
source benches/lib/bench.sh
start_cpu=$(cpu_seconds)
fit=$work/safiq_$corner.fit

# The model carries the Verilated logic, so it is rebuilt whenever rtl/ changes (make finds it up to
# date after 'make all'). The corners of a run share the tree, so the first one builds while the
# others wait on the lock.
mkdir -p "$root/model/build"
flock "$root/model/build/.lock" make -s -C "$root/model" all > "$work/model_build.log" 2>&1 ||
  fail "model build failed, see $work/model_build.log"

benches/pll/fits.sh "$mode" "$fit"

case $mode in
  model)
    model=$root/model/build/safiq_model
    [ -x "$model" ] || fail "$model is missing; run make first"
    "$model" "$fit" > "$work/model.out" 2> "$work/model.err" ||
      fail "the model failed on $fit: $(head -n 3 "$work/model.err")"
    cat "$work/model.err" >&2
    figures=(phase_margin_deg lock_time_us)
    if [ "$corner" = ss ]; then figures+=(jitter_rms_ps); fi
    for figure in "${figures[@]}"; do
      [ -n "$(value "$figure" < "$work/model.out")" ] || fail "the model printed no $figure, see $work/model.out"
    done
    # The run's own CPU line is renamed, because the bench's figure counts the fits too
    sed "s/^${mode}_cpu_s = /${mode}_run_cpu_s = /" "$work/model.out"
    ;;
  loop)
    [ -x "$root/benches/pll/loop.sh" ] || fail "$root/benches/pll/loop.sh is missing or not executable"
    "$root/benches/pll/loop.sh" "$fit" | sed -u "s/^${mode}_cpu_s = /${mode}_run_cpu_s = /"
    ;;
esac

echo "${mode}_cpu_s = $(calc "$(cpu_seconds) - $start_cpu")"
