#!/usr/bin/env bash
# Block fits at one corner, written as the loop model's fit file
set -euo pipefail

mode=${1:?usage: fits.sh model|loop FIT_FILE}
fit=${2:?usage: fits.sh model|loop FIT_FILE}
case $mode in model|loop) ;; *) echo "fits: unknown mode $mode" >&2; exit 1 ;; esac
bench=$mode
source benches/lib/bench.sh
for part in decks oscillator filter pump noise; do source "benches/pll/fit_$part.sh"; done
case $fit in /*) ;; *) fit=$root/$fit ;; esac
cd "$work"

# Usable window, as the oscillator bench sets it
window_low=$(calc "0.6 * $vdd")
window_high=$(calc "$vdd - 0.2")

# CPU seconds of each part
part_start=$(cpu_seconds)
part_done() {
  local now
  now=$(cpu_seconds)
  echo "fit_${1}_cpu_s = $(calc "$now - $part_start")"
  part_start=$now
}

# Fits in the order their inputs need
fit_presets presets.out
part_done presets

# The pump and the detector's delays need no other fit, so they run beside the oscillator points,
# their printed figures held back until both are done, and one CPU figure covers the three
( fit_pump pump.out && fit_delays delays.out ) > blocks.txt &
blocks_job=$!

preset_mid=$(result presets.out preset_mid_v)
fit_oscillator oscillator.out "$mode" "$preset_mid" "$window_low" "$window_high"
wait "$blocks_job" || fail "the pump or delay fit failed, see the logs in $work"
cat blocks.txt
part_done oscillator_pump_delays

# The 600 MHz point feeds every later fit
band=$(result oscillator.out band_chosen)
lock_vctrl=$(result oscillator.out lock_vctrl)
lock_hz=$(result oscillator.out lock_hz)
lock_current=$(result oscillator.out lock_current)
lock_vosc=$(result oscillator.out lock_vosc)
lock_conductance=$(result oscillator.out lock_conductance)
fit_filter filter.out "$lock_vctrl" "$lock_current" "$lock_vosc" "$lock_conductance"
part_done filter

if [ "$mode" = model ] && [ "$corner" = ss ]; then
  lock_settle=$(result oscillator.out lock_settle)
  # The block noise needs only the 600 MHz point, so it runs beside the ISF and ring noise, and one
  # CPU figure covers the three
  fit_block_noise block_noise.out "$lock_vctrl" "$lock_current" "$lock_vosc" "$lock_conductance" > block_noise.txt &
  block_noise_job=$!
  fit_isf isf.out "$band" "$lock_vctrl" "$lock_hz" "$lock_current" lock.raw "$lock_settle"
  ring_vosc=$(result isf.out ring_vosc)
  fit_ring_noise ring_noise.out "$band" "$lock_vctrl" isf.out "$ring_vosc"
  wait "$block_noise_job" || fail "the block noise fit failed, see $work/block_noise.log"
  cat block_noise.txt
  part_done isf_noise
fi

# Fit file. Every value is read before the file is written, so a missing one stops the bench.
fit_value() {
  local line=$1 file=$2 key found; shift 2
  for key in "$@"; do
    found=$(result "$file" "$key")
    line+=" $found"
  done
  fit_lines+=("$line")
}
fit_lines=("# SAFIQ block fits, $mode bench" "corner $corner" "vdd_v $vdd" "temp_c $temp" "ref_hz $ref_hz")
mapfile -t points < <(sed -n 's/^point = //p' oscillator.out | sort -k1,1n -k2,2g)
expected=4
if [ "$mode" = model ]; then expected=17; fi
(( ${#points[@]} == expected )) || fail "expected $expected oscillator points in $work/oscillator.out, found ${#points[@]}"
for point in "${points[@]}"; do fit_lines+=("band $point"); done
for k in 0 1 2 3; do fit_value "icp $k" pump.out "icp_$k"; done
fit_value pump_offset_c pump.out pump_offset_c
fit_value pfd_reset_s delays.out pfd_reset_s
fit_value divider_delay_s delays.out divider_delay_s
for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain ldo_rail_gain; do fit_value "$key" filter.out "$key"; done
fit_value "preset_v mid" presets.out preset_mid_v
fit_value "preset_v high" presets.out preset_high_v
fit_value "preset_v low" presets.out preset_low_v
fit_value preset_tau_s presets.out preset_tau_s
fit_lines+=("window_v $window_low $window_high")
if [ "$mode" = model ] && [ "$corner" = ss ]; then
  fit_lines+=("# noise lines, estimates from kicks and .noise")
  fit_value isf_kick_c isf.out kick_charge
  fit_value isf_qmax_c ring_noise.out qmax
  mapfile -t points < <(sed -n 's/^isf_point = /isf_point /p' isf.out | sort -g -k2)
  (( ${#points[@]} == kicks - 2 )) || fail "expected $(( kicks - 2 )) ISF points in $work/isf.out"
  fit_lines+=("${points[@]}")
  fit_value ring_noise_a2_hz ring_noise.out ring_white ring_corner
  fit_lines+=("ring_nodes ${#ring_nodes[@]}")
  fit_value noise_pump_a2_hz block_noise.out noise_pump
  fit_value noise_vosc_v2_hz block_noise.out noise_vosc vosc_corner
  fit_value noise_bias_a2_hz block_noise.out noise_bias
fi
fit_lines+=(end)
printf '%s\n' "${fit_lines[@]}" > "$fit"
