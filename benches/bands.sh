#!/usr/bin/env bash
# Bands bench: every band code at the middle preset, where the band search compares them
set -euo pipefail

bench=bands
source benches/lib/bench.sh
source benches/lib/oscillator.sh
cd "$work"

start_cpu=$(cpu_seconds)

bands="0 1 2 3 4 5 6 7"

# One deck from the quadrature start
{
  deck_start "band order at the middle preset" 1
  middle_points band $settle_quadrature
  echo "rusage time traniter tranpoints rejected"
  echo ".endc"
  echo ".end"
} > bands.sp

raws=(probe.raw)
for band in $bands; do raws+=("band_$band.raw"); done
simulate bands.sp "${raws[@]}"
read_timing bands.log

# Frequency of each band over its window, which must hold enough cycles at 50 steps or more
declare -A mhz
for band in $bands; do
  name=band_$band
  [ -n "${step_of[$name]:-}" ] || fail "no run $name in $work/bands.log"
  from=$(calc "${from_of[$name]} + ${step_of[$name]}")
  to=$(calc "${stop_of[$name]} - ${step_of[$name]}")
  frequency=$("$meas" freq "$name.raw" xcore.a0 --from "$from" --to "$to" | value freq_hz)
  [ -n "$frequency" ] || fail "band $band does not oscillate at the middle preset"
  rises=$("$meas" edges "$name.raw" xcore.a0 --from "$from" --to "$to" | grep -c '^edge = ' || true)
  is_true "$rises >= $window - 1" || fail "band $band: only $rises cycles in the saved window"
  is_true "1 / $frequency >= 50 * ${step_of[$name]} * 0.999" || fail "band $band: fewer than 50 steps a cycle"
  mhz[$band]=$(calc "$frequency / 1e6")
  echo "band_${band}_mhz = ${mhz[$band]}"
done

# Band 0 is the fastest, and the search needs every code slower than the one before it
out_of_order=0
for band in $bands; do
  [ "$band" = 7 ] && continue
  next=$((band + 1))
  if is_true "${mhz[$next]} >= ${mhz[$band]}"; then
    echo "bands: band $next runs at ${mhz[$next]} MHz, not slower than band $band" >&2
    out_of_order=$((out_of_order + 1))
  fi
done
echo "out_of_order = $out_of_order"
echo "bands_cpu_s = $(cpu_since "$start_cpu")"
