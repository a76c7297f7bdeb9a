#!/usr/bin/env bash
# Oscillator bench: every band at its usable window's middle and ends
set -euo pipefail

bench=osc
source benches/lib/bench.sh
cd "$work"

start_cpu=$(cpu_seconds)

# Usable window in vctrl
# The top is the pump's limit. The bottom is where the followers still hold the 30-degree grid
# at mid code at ss and ff with some margin, and the grid is checked again at both ends below.
low_v=$(calc "0.6 * $vdd")
mid_v=$(calc "0.78 * $vdd")
high_v=$(calc "$vdd - 0.2")
grid_limit=10

# Run lengths in ring cycles, 55 steps a cycle on the estimated period so that at least 50 remain
settle_symmetric=20
settle_quadrature=5
window=6
steps=55
drift_limit=2

bands="0 1 2 3 4 5 6 7"

# One run of the control deck, its length in cycles of the period estimate held in $estimate.
# The transient is set up to four times the settling but pauses at the end of its first window,
# so that a run which has not settled can go on in place.
run() {
  local name=$1 band=$2 volts=$3 settle=$4 longest=$5 bit
  for bit in 0 1 2; do
    echo "alter vband${bit}_in dc = $(drive_level $(( band >> bit & 1 )))"
  done
  echo "alter vctrl dc = $volts"
  echo "let step = \$estimate / $steps"
  echo "let from = $settle * \$estimate"
  echo "let stop = ($settle + $window) * \$estimate"
  echo "let last = ($longest + $window) * \$estimate"
  echo "set from = \"\$&from\""
  echo "set stop = \"\$&stop\""
  echo "delete all"
  echo "stop when time > \$stop"
  echo "tran \$&step \$&last \$&from \$&step"
  analyse "$name"
}

# The paused run goes on to a longer settling, with its step and start unchanged
extend() {
  local name=$1 settle=$2
  echo "let from = $settle * \$estimate"
  echo "let stop = ($settle + $window) * \$estimate"
  echo "set from = \"\$&from\""
  echo "set stop = \"\$&stop\""
  echo "delete all"
  echo "stop when time > \$stop"
  echo "resume"
  analyse "$name"
}

# Period of the saved a0, kept for the estimates that follow, and the drift of a0 to b0 between
# the halves of the window, from interpolated crossings. A run that went on still holds its
# earlier cycles, so everything is masked to the window.
analyse() {
  local name=$1
  echo "write $name.raw"
  echo "echo \"timing $name \$&step \$from \$stop\""
  cat <<EOF
let xa = v(xcore.a0)
let xb = v(xcore.b0)
let n = length(xa)
let inside = time ge \$from
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let a0 = xa[0,n-2]
let a1 = xa[1,n-1]
let b0 = xb[0,n-2]
let b1 = xb[1,n-1]
let pair_inside = inside[0,n-2]
let half = (vecmax(xa * inside) + vecmin(xa * inside + (1 - inside) * vecmax(xa))) / 2
let rise_a = (((a1 gt half) - (a0 gt half)) gt 0.5) * pair_inside
let cross_a = t0 + (half - a0) * (t1 - t0) / (a1 - a0 + 1 - rise_a)
let half = (vecmax(xb * inside) + vecmin(xb * inside + (1 - inside) * vecmax(xb))) / 2
let rise_b = (((b1 gt half) - (b0 gt half)) gt 0.5) * pair_inside
let cross_b = t0 + (half - b0) * (t1 - t0) / (b1 - b0 + 1 - rise_b)
let count = mean(rise_a) * (n - 1)
let period = 3 * (\$stop - \$from) / $window
if count > 2
  let period = (vecmax(rise_a * cross_a) - vecmin(rise_a * cross_a + (1 - rise_a))) / (count - 1)
end
set period_$name = "\$&period"
let middle = (\$from + \$stop) / 2
let edge = rise_a * (t1 lt middle)
let a_early = vecmin(edge * cross_a + (1 - edge))
let edge = rise_b * (cross_b gt a_early)
let b_early = vecmin(edge * cross_b + (1 - edge))
let edge = rise_a * (t1 ge middle)
let a_late = vecmin(edge * cross_a + (1 - edge))
let edge = rise_b * (cross_b gt a_late)
let b_late = vecmin(edge * cross_b + (1 - edge))
let drift = abs((b_late - a_late) - (b_early - a_early)) / period * 360
let drift = drift - (drift gt 180) * (2 * drift - 360)
EOF
}

# Run of a point from its period estimate, retried up to twice. A period outside the margins of the
# estimate starts the run again from the measured period with the same settling. A run that only
# drifts goes on in place to twice its settling, which is the same run as a new one that long.
point() {
  local name=$1 band=$2 volts=$3 estimate=$4 settle=$5 retry
  echo "let value = $estimate"
  echo "set estimate = \"\$&value\""
  echo "set settle = $settle"
  run "$name" "$band" "$volts" '$settle' "$((4 * settle))"
  for retry in 1 2; do
    echo "let miss = (period lt 0.92 * \$estimate) | (period gt 1.18 * \$estimate)"
    echo "if miss"
    echo "set estimate = \"\$&period\""
    run "$name" "$band" "$volts" '$settle' "$((4 * settle))"
    echo "else"
    echo "if drift gt $drift_limit"
    echo "let longer = 2 * \$settle"
    echo "set settle = \"\$&longer\""
    extend "$name" '$settle'
    echo "end"
    echo "end"
  done
}

# Core at mid fine code (t0 to t5 high), data muxes on tap 0, the output path as the load
deck_start() {
  local title=$1 start=$2
  deck_head "$title"
  echo ".param quadrature_start=$start"
  drivers
  for bit in 0 1 2; do driven_pin "band$bit" 0; done
  echo "vctrl vctrl 0 $mid_v"
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  echo "xcore vdd 0 vctrl idac band0 band1 band2 hi hi hi hi hi hi lo lo lo lo lo lo"
  echo "+ hi lo lo lo lo lo hi lo lo lo lo lo mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  for lane in clk_p clk_n dat_p dat_n; do
    echo "xlvl_$lane vdd 0 mux_$lane lvl_$lane safiq_lvl"
    echo "xbuf_$lane vdd 0 lvl_$lane $lane safiq_buf"
    echo "cpin_$lane $lane 0 25f"
  done
  # Restorers left open switch in a few picoseconds, and then Newton needs about twice the
  # iterations at ff, so they drive their buffers and the divide-by-2 clock pins as in the top.
  echo "xdiv2 vdd 0 lvl_clk_p div2_q div2_qb safiq_div2"
  echo "xdiv2_dummy vdd 0 lvl_clk_n dummy_q dummy_qb safiq_div2"
  ring_start xcore. 1 quadrature_start
  # The plain Newton attempt never converges from the ring start, so the operating point goes
  # straight to gmin stepping and skips its hundred wasted iterations.
  echo ".option method=trap klu noinit noopiter"
  echo ".save v(xcore.a0) v(xcore.b0) v(xcore.c0) v(xcore.d0)"
  echo ".control"
  echo "set num_threads=1"
}

# Band 0 for the time scale only, a few nanoseconds at a fixed step. The first cycles run short
# while the rings leave their start, so the estimate is the last full period.
probe() {
  echo "let value = 1n"
  echo "set estimate = \"\$&value\""
  run "$1" 0 "$mid_v" 1 1 | sed 's/^let step = .*/let step = 20p/'
  echo "if count > 2"
  echo "let rises = rise_a * cross_a"
  echo "let latest = vecmax(rises)"
  echo "let period = latest - vecmax(rises * (rises lt latest))"
  echo "set period_$1 = \"\$&period\""
  echo "end"
}

# The middles and the ends run as two decks side by side, each on one thread
# Middles from the symmetric start, each band estimated a step slower than the one before
{
  deck_start "oscillator band middles" 0
  probe probe
  previous=probe
  for band in $bands; do
    estimate="1.1 * \$period_$previous"
    [ "$band" = 0 ] && estimate="\$period_probe"
    point "mid_$band" "$band" "$mid_v" "$estimate" $settle_symmetric
    previous=mid_$band
  done
  echo "rusage time traniter tranpoints rejected"
  echo ".endc"
  echo ".end"
} > osc_mid.sp

# Ends from the quadrature start. Band 0's come from its own probe, and every later band's from the
# band before it, scaled by the step between the two bands before that (1.09 for band 1).
{
  deck_start "oscillator band ends" 1
  probe probe_end
  for band in $bands; do
    for end in high low; do
      if [ "$band" = 0 ]; then
        estimate="\$period_probe_end / 1.25"
        [ "$end" = low ] && estimate="\$period_probe_end * 1.6"
      elif [ "$band" = 1 ]; then
        estimate="\$period_${end}_0 * 1.09"
      else
        estimate="\$period_${end}_$((band - 1)) * \$period_${end}_$((band - 1)) / \$period_${end}_$((band - 2))"
      fi
      point "${end}_$band" "$band" "$([ "$end" = high ] && echo "$high_v" || echo "$low_v")" "$estimate" $settle_quadrature
    done
  done
  echo "rusage time traniter tranpoints rejected"
  echo ".endc"
  echo ".end"
} > osc_end.sp

mid_raws=(probe.raw) end_raws=(probe_end.raw)
for band in $bands; do mid_raws+=("mid_$band.raw"); end_raws+=("high_$band.raw" "low_$band.raw"); done
( simulate osc_mid.sp "${mid_raws[@]}" ) &
mid_job=$!
( simulate osc_end.sp "${end_raws[@]}" ) &
end_job=$!
wait "$mid_job" || fail "the band middles' run failed, see $work/osc_mid.log"
wait "$end_job" || fail "the band ends' run failed, see $work/osc_end.log"

declare -A step_of from_of stop_of
number='^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$'
while read -r _ name step from stop; do
  [[ $step =~ $number && $from =~ $number && $stop =~ $number ]] || fail "unreadable timing line for $name"
  step_of[$name]=$step from_of[$name]=$from stop_of[$name]=$stop
done < <(grep -h '^timing ' osc_mid.log osc_end.log)

missing=0
declare -A mhz grid

# Frequency and phases of one run over its saved window. A run that does not oscillate, or whose
# step or window came out short against the measured period, leaves its figures unset.
measure() {
  local name=$1 label=$2 raw=$1.raw window_args frequency rises a0_b0 a0_c0 b0_d0
  [ -n "${step_of[$name]:-}" ] && [ -f "$raw" ] || fail "no run $name in $work/osc_mid.log or osc_end.log"
  # The saved window starts at the first time point past the run's start, so trim a step each side
  window_args=(--from "$(calc "${from_of[$name]} + ${step_of[$name]}")" --to "$(calc "${stop_of[$name]} - ${step_of[$name]}")")
  if ! frequency=$("$meas" freq "$raw" xcore.a0 "${window_args[@]}" 2> /dev/null | value freq_hz) \
     || [ -z "$frequency" ]; then
    echo "osc: $label does not oscillate" >&2
    return 1
  fi
  rises=$("$meas" edges "$raw" xcore.a0 "${window_args[@]}" | grep -c '^edge = ' || true)
  is_true "$rises >= $window - 1" \
    || fail "$label: only $rises cycles in the saved window, the period estimate was too short"
  is_true "1 / $frequency >= 50 * ${step_of[$name]} * 0.999" \
    || fail "$label: fewer than 50 steps a cycle, the period estimate was too long"
  a0_b0=$("$meas" phase "$raw" xcore.a0 xcore.b0 "${window_args[@]}" | value phase_deg)
  a0_c0=$("$meas" phase "$raw" xcore.a0 xcore.c0 "${window_args[@]}" | value phase_deg)
  b0_d0=$("$meas" phase "$raw" xcore.b0 xcore.d0 "${window_args[@]}" | value phase_deg)
  [ -n "$a0_b0" ] && [ -n "$a0_c0" ] && [ -n "$b0_d0" ] || fail "$label: phases not measured"
  # a0 to b0 over each half of the window, to show the run had settled
  local from=${window_args[1]} to=${window_args[3]} half first second
  half=$(calc "($from + $to) / 2")
  first=$("$meas" phase "$raw" xcore.a0 xcore.b0 --from "$from" --to "$half" | value phase_deg)
  second=$("$meas" phase "$raw" xcore.a0 xcore.b0 --from "$half" --to "$to" | value phase_deg)
  [ -n "$first" ] && [ -n "$second" ] || fail "$label: phases not measured"
  drift_of=$(calc "min(abs($second - $first), 360 - abs($second - $first))")
  mhz[$name]=$(calc "$frequency / 1e6")
  grid[$name]=$(calc "max(abs($a0_b0 - 90), abs($a0_c0 - 180))")
  quadrature_of=$(calc "max(abs($a0_c0 - 180), abs($b0_d0 - 180))")
  a0_b0_of=$a0_b0
}

echo "vctrl_low_v = $low_v"
echo "vctrl_mid_v = $mid_v"
echo "vctrl_high_v = $high_v"

quadrature_error=0 drift_max=0
for band in $bands; do
  if measure "mid_$band" "band $band middle"; then
    echo "band_${band}_mid_mhz = ${mhz[mid_$band]}"
    echo "band_${band}_a0_b0_deg = $a0_b0_of"
    echo "band_${band}_quadrature_deg = $quadrature_of"
    quadrature_error=$(calc "max($quadrature_of, $quadrature_error)")
    drift_max=$(calc "max($drift_of, $drift_max)")
  else
    missing=1
  fi
  for end in low high; do
    if measure "${end}_$band" "band $band $end end"; then
      echo "band_${band}_${end}_mhz = ${mhz[${end}_$band]}"
      echo "band_${band}_${end}_a0_b0_deg = $a0_b0_of"
      echo "band_${band}_${end}_grid_deg = ${grid[${end}_$band]}"
    fi
  done
done

# Reach of each band: the runs that hold the grid, so an end where it fails is not counted
declare -A reach_low reach_high
for band in $bands; do
  for name in "low_$band" "mid_$band" "high_$band"; do
    [ -n "${mhz[$name]:-}" ] || continue
    is_true "${grid[$name]} <= $grid_limit" || {
      echo "osc: band $band ${name%_*} is off the grid by ${grid[$name]} degrees" >&2
      continue
    }
    frequency=${mhz[$name]}
    [ -n "${reach_low[$band]:-}" ] && is_true "$frequency >= ${reach_low[$band]}" \
      || reach_low[$band]=$frequency
    [ -n "${reach_high[$band]:-}" ] && is_true "$frequency <= ${reach_high[$band]}" \
      || reach_high[$band]=$frequency
  done
done

# Range, overlap of adjacent codes (band 0 fastest, negative for a gap), steps and tuning
fmin="" fmax="" overlap_min="" step_max="" tuning_min=""
for band in $bands; do
  if [ -n "${reach_low[$band]:-}" ]; then
    [ -n "$fmin" ] && is_true "${reach_low[$band]} >= $fmin" || fmin=${reach_low[$band]}
    [ -n "$fmax" ] && is_true "${reach_high[$band]} <= $fmax" || fmax=${reach_high[$band]}
    tuning=$(calc "${reach_high[$band]} / ${reach_low[$band]}")
    [ -n "$tuning_min" ] && is_true "$tuning >= $tuning_min" || tuning_min=$tuning
  else
    echo "osc: band $band holds the grid nowhere in its window" >&2
  fi
  [ "$band" = 7 ] && continue
  next=$((band + 1))
  if [ -n "${reach_low[$band]:-}" ] && [ -n "${reach_high[$next]:-}" ]; then
    overlap=$(calc "100 * (${reach_high[$next]} - ${reach_low[$band]}) / ${reach_low[$band]}")
  else
    overlap=-100
  fi
  # The band search walks the codes in order, so each code must run slower than the one before it at
  # the window's middle; a pair out of that order has no overlap
  if [ -n "${mhz[mid_$band]:-}" ] && [ -n "${mhz[mid_$next]:-}" ] &&
     is_true "${mhz[mid_$next]} >= ${mhz[mid_$band]}"; then
    echo "osc: band $next runs at ${mhz[mid_$next]} MHz at the middle, not slower than band $band" >&2
    overlap=-100
  fi
  echo "band_${band}_${next}_overlap_pct = $overlap"
  [ -n "$overlap_min" ] && is_true "$overlap >= $overlap_min" || overlap_min=$overlap
  if [ -n "${mhz[mid_$band]:-}" ] && [ -n "${mhz[mid_$next]:-}" ]; then
    step=$(calc "${mhz[mid_$band]} / ${mhz[mid_$next]}")
    [ -n "$step_max" ] && is_true "$step <= $step_max" || step_max=$step
  fi
done

[ -n "$fmin" ] && echo "fmin_mhz = $fmin"
[ -n "$fmax" ] && echo "fmax_mhz = $fmax"
echo "overlap_min_pct = $overlap_min"
[ -n "$step_max" ] && echo "band_step_max = $step_max"
[ -n "$tuning_min" ] && echo "band_tuning_min = $tuning_min"
[ "$missing" = 0 ] && echo "quadrature_error_deg = $quadrature_error"
echo "a0_b0_drift_max_deg = $drift_max"

echo "osc_cpu_s = $(cpu_since "$start_cpu")"

# A design that misses leaves its figure out, so the row fails while the others are still judged
[ "$missing" = 0 ] || echo "osc: no quadrature_error_deg, a band middle does not oscillate" >&2
[ -n "$fmin" ] || echo "osc: no fmin_mhz or fmax_mhz, no band holds the grid anywhere in its window" >&2
