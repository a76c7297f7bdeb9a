#!/usr/bin/env bash
# Oscillator bench: every band at its usable window's middle and ends
set -euo pipefail

bench=osc
source benches/lib/bench.sh
source benches/lib/oscillator.sh
cd "$work"

start_cpu=$(cpu_seconds)

# Usable window in vctrl
# The top is the pump's limit and the bottom lies below any band's grid floor. Where the grid
# breaks between these points, the window's edge is searched between them.
low_v=$(calc "0.6 * $vdd")
high_v=$(calc "$vdd - 0.2")
grid_limit=10

# Edges of each band's usable window: where the grid error crosses the limit between a point that
# misses it and one that holds it, false-position steps in vctrl run until a point holds within
# edge_margin degrees of the limit or edge_runs steps have run. The error stays near the limit over
# much of the window and changes fast only towards the point that holds, so the end that a step
# keeps has its weight halved (as in the Illinois rule), or the steps creep from the far end.
edge_margin=0.5
edge_runs=3

# A middle from the symmetric start settles longer than a point from the quadrature start
settle_symmetric=20

bands="0 1 2 3 4 5 6 7"

# The middles and the ends run as two decks side by side, each on one thread
# Middles from the symmetric start, each band estimated a step slower than the one before
{
  deck_start "oscillator band middles" 0
  middle_points mid $settle_symmetric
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

read_timing osc_mid.log
read_timing osc_end.log

missing=0
declare -A mhz grid vctrl_of

# Frequency and phases of one run over its saved window. A run that does not oscillate, or whose
# step or window came out short against the measured period, leaves its figures unset. The grid
# error is the worst of the eleven nodes against their places from a0.
measure() {
  local name=$1 label=$2 raw=$1.raw window_args frequency rises a0_b0 a0_c0 b0_d0 node phase worst=0
  [ -n "${step_of[$name]:-}" ] && [ -f "$raw" ] || fail "no run $name in the logs of $work"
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
  for node in "${ring_nodes[@]}"; do
    [ "$node" = a0 ] && continue
    phase=$("$meas" phase "$raw" xcore.a0 "xcore.$node" "${window_args[@]}" | value phase_deg)
    [ -n "$phase" ] || fail "$label: no phase of $node"
    worst=$(calc "max($(place_error "$phase" "${grid_place[$node]}"), $worst)")
    case $node in b0) a0_b0=$phase ;; c0) a0_c0=$phase ;; esac
  done
  b0_d0=$("$meas" phase "$raw" xcore.b0 xcore.d0 "${window_args[@]}" | value phase_deg)
  [ -n "$b0_d0" ] || fail "$label: phases not measured"
  # a0 to b0 over each half of the window, to show the run had settled
  local from=${window_args[1]} to=${window_args[3]} half first second
  half=$(calc "($from + $to) / 2")
  first=$("$meas" phase "$raw" xcore.a0 xcore.b0 --from "$from" --to "$half" | value phase_deg)
  second=$("$meas" phase "$raw" xcore.a0 xcore.b0 --from "$half" --to "$to" | value phase_deg)
  [ -n "$first" ] && [ -n "$second" ] || fail "$label: phases not measured"
  drift_of=$(calc "min(abs($second - $first), 360 - abs($second - $first))")
  mhz[$name]=$(calc "$frequency / 1e6")
  grid[$name]=$worst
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

for band in $bands; do
  vctrl_of[low_$band]=$low_v vctrl_of[mid_$band]=$mid_v vctrl_of[high_$band]=$high_v
done

# Window edges. A search starts between neighbouring fixed points of a band of which one misses
# the grid and the other holds it: the floor below a point that holds, the ceiling above it.
declare -A miss_end hold_end miss_error hold_error
holds() { [ -n "${grid[$1]:-}" ] && is_true "${grid[$1]} <= $grid_limit"; }
misses() { [ -n "${grid[$1]:-}" ] && is_true "${grid[$1]} > $grid_limit"; }
searches=()
add_search() {
  miss_end[$1]=$2 hold_end[$1]=$3
  miss_error[$1]=$(calc "${grid[$2]} - $grid_limit")
  hold_error[$1]=$(calc "${grid[$3]} - $grid_limit")
  searches+=("$1")
}
for band in $bands; do
  if holds "mid_$band"; then
    misses "low_$band" && add_search "floor_$band" "low_$band" "mid_$band"
    misses "high_$band" && add_search "ceiling_$band" "high_$band" "mid_$band"
  else
    holds "low_$band" && add_search "ceiling_$band" "mid_$band" "low_$band"
    holds "high_$band" && add_search "floor_$band" "mid_$band" "high_$band"
  fi
done

edge_points=()
edge_deck() {
  local deck=$1 search miss_name hold_name volts estimate name
  shift
  {
    deck_start "oscillator window edges, step $step" 1
    for search in "$@"; do
      miss_name=${miss_end[$search]} hold_name=${hold_end[$search]}
      volts=$(precise "${vctrl_of[$miss_name]} + ${miss_error[$search]} / (${miss_error[$search]} - (${hold_error[$search]})) * (${vctrl_of[$hold_name]} - ${vctrl_of[$miss_name]})")
      estimate=$(precise "1e-6 / ${mhz[$miss_name]} + ($volts - ${vctrl_of[$miss_name]}) / (${vctrl_of[$hold_name]} - ${vctrl_of[$miss_name]}) * (1e-6 / ${mhz[$hold_name]} - 1e-6 / ${mhz[$miss_name]})")
      name=${search%_*}${step}_${search##*_}
      vctrl_of[$name]=$volts
      point "$name" "${search##*_}" "$volts" "$estimate" $settle_quadrature
    done
    echo "rusage time traniter tranpoints rejected"
    echo ".endc"
    echo ".end"
  } > "$deck.sp"
}

# Each step's searches run as two decks side by side
for (( step = 1; step <= edge_runs && ${#searches[@]} > 0; step++ )); do
  groups=("" "")
  for i in "${!searches[@]}"; do groups[$(( i % 2 ))]+=" ${searches[i]}"; done
  jobs_of=() decks=()
  for i in 0 1; do
    [ -n "${groups[i]}" ] || continue
    deck=osc_edges_${step}_$i
    # shellcheck disable=SC2086
    edge_deck "$deck" ${groups[i]}
    raws=()
    for search in ${groups[i]}; do raws+=("${search%_*}${step}_${search##*_}.raw"); done
    ( simulate "$deck.sp" "${raws[@]}" ) &
    jobs_of+=($!) decks+=("$deck")
  done
  for i in "${!jobs_of[@]}"; do
    wait "${jobs_of[i]}" || fail "window edge run ${decks[i]} failed, see $work/${decks[i]}.log"
    read_timing "${decks[i]}.log"
  done
  still=()
  for search in "${searches[@]}"; do
    kind=${search%_*} band=${search##*_} name=${search%_*}${step}_${search##*_}
    measure "$name" "band $band $kind step $step" || { echo "osc: band $band stops at vctrl ${vctrl_of[$name]} V" >&2; continue; }
    edge_points+=("$name")
    echo "band_${band}_${kind}${step}_v = ${vctrl_of[$name]}"
    echo "band_${band}_${kind}${step}_mhz = ${mhz[$name]}"
    echo "band_${band}_${kind}${step}_grid_deg = ${grid[$name]}"
    if holds "$name"; then
      hold_end[$search]=$name hold_error[$search]=$(calc "${grid[$name]} - $grid_limit")
      miss_error[$search]=$(calc "${miss_error[$search]} / 2")
      is_true "${grid[$name]} >= $grid_limit - $edge_margin" && continue
    else
      miss_end[$search]=$name miss_error[$search]=$(calc "${grid[$name]} - $grid_limit")
      hold_error[$search]=$(calc "${hold_error[$search]} / 2")
    fi
    still+=("$search")
  done
  searches=("${still[@]}")
done

# Reach of each band: the runs that hold the grid, so an end where it fails is not counted
declare -A reach_low reach_high
for band in $bands; do
  for name in "low_$band" "mid_$band" "high_$band" $(printf '%s\n' "${edge_points[@]}" | grep "_$band\$" || true); do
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

for band in $bands; do
  [ -n "${reach_low[$band]:-}" ] || continue
  echo "band_${band}_floor_mhz = ${reach_low[$band]}"
  echo "band_${band}_ceiling_mhz = ${reach_high[$band]}"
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
