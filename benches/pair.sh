#!/usr/bin/env bash
# Pair bench: data-lane pair error at the worst of the 72 codes, from tap pairs and mux paths
set -euo pipefail

# Statistics over sample folders (benches/pair.sh summary FOLDER), run outside a sign-off
if [ "${1:-}" = summary ]; then
  folder=${2:?usage: benches/pair.sh summary FOLDER}
  files=("$folder"/*/pair_codes.txt)
  [ -f "${files[0]}" ] || { echo "pair: no pair_codes.txt under $folder" >&2; exit 1; }
  awk -v samples="${#files[@]}" '
    function spread(sum, square) { return sqrt((square - sum * sum / samples) / (samples - 1)) }
    function count_lines() { if (sample && lines != 72) { print "pair: " name " has " lines " codes" > "/dev/stderr"; bad = 1; exit 1 } }
    FNR == 1 { count_lines(); sample++; worst[sample] = 0; lines = 0; name = FILENAME }
    {
      if (NF != 5 || $1 != FNR - 1) { print "pair: " FILENAME " line " FNR " is not a code line" > "/dev/stderr"; bad = 1; exit 1 }
      code = $1; local = $3 + $4
      total[code] += $2; total2[code] += $2 * $2
      ring[code] += $3; ring2[code] += $3 * $3
      gate[code] += $4; gate2[code] += $4 * $4
      own[code] += local; own2[code] += local * local
      shared[code] += $5; shared2[code] += $5 * $5
      if ($2 * $2 > worst[sample] * worst[sample]) worst[sample] = $2
      lines = FNR
    }
    END {
      if (bad) exit 1
      count_lines()
      if (samples < 2) { print "pair: at least two samples are needed" > "/dev/stderr"; exit 1 }
      printf "| Code | Mean | Sigma | Tap pair sigma | Mux sigma | Per-tap sigma | Common sigma |\n"
      printf "|---|---|---|---|---|---|---|\n"
      for (code = 0; code < 72; code++) {
        sigma = spread(total[code], total2[code])
        ring_sigma = spread(ring[code], ring2[code])
        gate_sigma = spread(gate[code], gate2[code])
        tap_sigma = spread(own[code], own2[code])
        common_sigma = spread(shared[code], shared2[code])
        printf "| %d | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |\n", code, total[code] / samples, sigma, ring_sigma, gate_sigma, tap_sigma, common_sigma
        if (sigma > largest) { largest = sigma; largest_code = code }
        variance += sigma * sigma; tap_variance += tap_sigma * tap_sigma; common_variance += common_sigma * common_sigma
        ring_variance += ring_sigma * ring_sigma; gate_variance += gate_sigma * gate_sigma
      }
      for (i = 1; i <= samples; i++) { mean += worst[i]; square += worst[i] * worst[i] }
      sigma = spread(mean, square); mean /= samples
      printf "samples = %d\n", samples
      printf "sigma_max_deg = %.4g\n", largest
      printf "sigma_max_code = %d\n", largest_code
      printf "sigma_rms_deg = %.4g\n", sqrt(variance / 72)
      printf "tap_pair_sigma_rms_deg = %.4g\n", sqrt(ring_variance / 72)
      printf "mux_sigma_rms_deg = %.4g\n", sqrt(gate_variance / 72)
      printf "per_tap_sigma_rms_deg = %.4g\n", sqrt(tap_variance / 72)
      printf "common_sigma_rms_deg = %.4g\n", sqrt(common_variance / 72)
      printf "per_tap_share = %.4g\n", tap_variance / variance
      printf "skew_mean_deg = %.4g\n", mean
      printf "skew_sigma_deg = %.4g\n", sigma
      printf "skew_low_deg = %.4g\n", mean - 3 * sigma
      printf "skew_high_deg = %.4g\n", mean + 3 * sigma
    }' "${files[@]}"
  exit
fi

bench=pair
source "$(dirname "$0")/lib/bench.sh"
cd "$work"
start_cpu=$(cpu_seconds)

target=600e6

# Time steps a ring cycle. The P and N paths end in fast 1.8 V edges, so the same code read in two
# runs differed by up to 0.5 degrees at 64 steps and 0.35 at 80. 80 steps would pass five CPU minutes.
steps=64

# Hold times and windows in ring cycles. A select change leaves one cycle with both taps enabled,
# and the restorers' self-bias takes about 14 cycles to recover from it.
settle_start=14
settle_jump=6
settle_fine=5
settle_select=16
tap_window=3
path_window=3

# Fine codes of each coarse code's two windows: taps at an outer code, then one DAC step towards the
# middle, taps and paths. A jump of several units would upset the restorers just before the paths.
outer=(0 2 4 7 9 11)
middle=(1 3 5 6 8 10)

# Taps in mux input order, as safiq_core wires them
read -r -a p_taps < <(awk '$1 == "xmux_dat_p" { print $4, $5, $6, $7, $8, $9 }' "$top")
read -r -a n_taps < <(awk '$1 == "xmux_dat_n" { print $4, $5, $6, $7, $8, $9 }' "$top")
[ "${#p_taps[@]}" = 6 ] && [ "${#n_taps[@]}" = 6 ] || fail "data muxes not found in $top"
for tap in "${p_taps[@]}" "${n_taps[@]}"; do
  [[ $tap =~ ^[bd][012]$ ]] || fail "data mux input $tap is not a B/D tap"
done

# Control pins and their levels over time
pins=(t{0..11} selp{0..5} seln{0..5})
declare -A level=() level_of=() start_level=() events=()

code_levels() {
  local coarse=$1 fine=$2 j
  for j in $(seq 0 11); do level_of[t$j]=$(( j < fine ? 1 : 0 )); done
  for j in $(seq 0 5); do
    level_of[selp$j]=$(( j == coarse ? 1 : 0 ))
    level_of[seln$j]=$(( j == coarse ? 1 : 0 ))
  done
}

start_code() {
  local pin
  code_levels "$1" "$2"
  for pin in "${pins[@]}"; do
    level[$pin]=${level_of[$pin]} start_level[$pin]=${level_of[$pin]} events[$pin]=""
  done
  windows=()
  clock=0
}

# Code change at the clock
set_code() {
  local pin
  code_levels "$1" "$2"
  for pin in "${pins[@]}"; do
    [ "${level_of[$pin]}" = "${level[$pin]}" ] && continue
    events[$pin]+=" $clock $(drive_level "${level[$pin]}") $(calc "$clock + 100e-12") $(drive_level "${level_of[$pin]}")"
    level[$pin]=${level_of[$pin]}
  done
}

# Measurement windows: from, to, coarse, fine
hold() { clock=$(calc "$clock + $1 * $period"); }
measure_here() {
  windows+=("$clock $(calc "$clock + $1 * $period") $2 $3")
  hold "$1"
}

# Core, bias, restorers and buffers into 25 fF, every control pin through a kit inverter. Every
# deck has the same devices in the same order, so a mismatch sample draws the same values in each.
circuit() {
  local title=$1 band=$2 volts=$3 pin bit lane
  deck_head "$title"
  drivers
  echo "vctrl vctrl 0 $volts"
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  for bit in 0 1 2; do driven_pin "band$bit" $(( band >> bit & 1 )); done
  for pin in "${pins[@]}"; do
    if [ -n "${events[$pin]}" ]; then
      echo "v${pin}_in ${pin}_in 0 pwl(0 $(drive_level "${start_level[$pin]}")${events[$pin]})"
      echo "xdrive_$pin ${pin}_in 0 0 io io $pin sky130_fd_sc_hd__inv_1"
    else
      driven_pin "$pin" "${start_level[$pin]}"
    fi
  done
  echo "xcore vdd 0 vctrl idac band0 band1 band2 ${pins[*]}"
  echo "+ mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  output_path
  for lane in clk_p clk_n dat_p dat_n; do echo "cload_$lane $lane 0 25f"; done
  echo ".option method=trap klu noinit"
}

# Band bits and vctrl of a run
set_point() {
  local band=$1 volts=$2 bit
  echo "let bit2 = floor($band / 4)"
  echo "let bit1 = floor($band / 2) - 2 * bit2"
  echo "let bit0 = $band - 2 * floor($band / 2)"
  for bit in 0 1 2; do
    echo "let drive = $vdd * (1 - bit$bit)"
    echo "alter vband${bit}_in dc = \$&drive"
  done
  echo "let volts = $volts"
  echo "alter vctrl dc = \$&volts"
}

# One search run and the frequency of a0
search_run() {
  local trial=$1 volts=$2
  set_point "$trial" "$volts"
  echo "tran \$&step \$&stop \$&from \$&step"
  echo "let x = v(xcore.a0)"
  echo "let n = length(x)"
  echo "let half = (vecmax(x) + vecmin(x)) / 2"
  echo "let rise = (x[0,n-2] lt half) * (x[1,n-1] ge half)"
  echo "let crossing = time[0,n-2] + (half - x[0,n-2]) * (time[1,n-1] - time[0,n-2]) / (x[1,n-1] - x[0,n-2] + 1e-9)"
  echo "let count = mean(rise) * (n - 1)"
  echo "let first = vecmin(rise * crossing + (1 - rise))"
  echo "let last = vecmax(rise * crossing)"
  echo "let frequency = 0"
  echo "if count > 1.5"
  echo "  let frequency = (count - 1) / (last - first)"
  echo "end"
  echo "echo \"search \$&$trial \$&volts \$&frequency\""
}

# Band search deck
# Successive approximation over the bands at the window's middle (band 0 is the fastest), the nearer
# of the two bands around the target, then one secant step in vctrl from a 1 GHz/V guess.
search_deck() {
  local centre low high vector
  centre=$(calc "0.78 * $vdd")
  low=0.3
  high=$(calc "$vdd - 0.2")
  start_code 0 6
  {
    circuit "pair bench, band search" 0 "$centre"
    ring_start xcore. 1 quadrature
    echo ".save v(xcore.a0)"
    echo ".control"
    echo "set num_threads=1"
    echo "let target = $target"
    echo "let step = 1 / (target * 30)"
    echo "let from = 4 / target"
    echo "let stop = 6.5 / target"
    echo "let band = 0"
    echo "let band_frequency = 0"
    echo "let above = 8"
    echo "let above_frequency = 0"
    echo "let bit = 4"
    # Vectors made after a tran belong to its plot and vanish with the next one, so every vector
    # that must outlive a run is made here, in the constant plot
    for vector in trial frequency volts drive bit0 bit1 bit2 chosen_frequency first_volts first_frequency next_volts; do
      echo "let $vector = 0"
    done

    # bands
    echo "while bit > 0.5"
    echo "let trial = band + bit"
    search_run trial "$centre"
    echo "if frequency ge target"
    echo "  let band = trial"
    echo "  let band_frequency = frequency"
    echo "else"
    echo "  let above = trial"
    echo "  let above_frequency = frequency"
    echo "end"
    echo "let bit = bit / 2"
    echo "end"
    echo "if band_frequency eq 0"
    echo "let trial = 0"
    search_run trial "$centre"
    echo "let band_frequency = frequency"
    echo "end"
    echo "let chosen_frequency = band_frequency"
    echo "if above < 7.5"
    echo "  if abs(above_frequency - target) < abs(band_frequency - target)"
    echo "    let band = above"
    echo "    let chosen_frequency = above_frequency"
    echo "  end"
    echo "end"

    # vctrl
    echo "let first_volts = $centre + (target - chosen_frequency) / 1e9"
    echo "if first_volts > $high"
    echo "  let first_volts = $high"
    echo "end"
    echo "if first_volts < $low"
    echo "  let first_volts = $low"
    echo "end"
    search_run band first_volts
    echo "let first_frequency = frequency"
    echo "let next_volts = first_volts"
    echo "if abs(first_frequency - chosen_frequency) > 1e6"
    echo "  let next_volts = first_volts + (target - first_frequency) * (first_volts - $centre) / (first_frequency - chosen_frequency)"
    echo "end"
    echo "if next_volts > $high"
    echo "  let next_volts = $high"
    echo "end"
    echo "if next_volts < $low"
    echo "  let next_volts = $low"
    echo "end"
    echo "echo \"band = \$&band\""
    echo "echo \"next_volts = \$&next_volts\""
    echo "echo \"first_frequency = \$&first_frequency\""
    echo "rusage totiter traniter tranpoints rejected time"
    echo ".endc"
    echo ".end"
  } > search.sp
}

# Timed deck from the symmetric start
timed_deck() {
  local name=$1 title=$2 first
  first=$(echo "${windows[0]}" | awk -v period="$period" '{ printf "%.6g", $1 - 2 * period }')
  step=$(calc "$period / $steps")
  {
    circuit "pair bench, $title" "$band" "$vctrl"
    ring_start xcore. 1 symmetric
    echo ".save v(xcore.a0) v(xcore.c0) v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.d0) v(xcore.d1) v(xcore.d2)"
    echo ".save v(mux_dat_p) v(mux_dat_n) v(dat_p) v(dat_n)"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $step $clock $first $step"
    echo "write $name.raw"
    echo "rusage totiter traniter tranpoints rejected time"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Phase readings
phase() {
  local result
  result=$("$meas" phase "$raw" "$1" "$2" --from "$3" --to "$4" | value phase_deg) || fail "no phase $1 to $2 in $raw"
  [ -n "$result" ] || fail "no phase $1 to $2 in $raw"
  echo "$result"
}
fold() { awk "BEGIN { x = ($1); x -= 360 * int(x / 360); if (x > 180) x -= 360; if (x <= -180) x += 360; printf \"%.6g\", x }"; }

# Ring order: A against C near 180 degrees and b0 after a0, not the reversed order
ring_order() {
  local a0_c0 a0_b0
  a0_c0=$(phase xcore.a0 xcore.c0 "$1" "$2")
  a0_b0=$(phase xcore.a0 xcore.b0 "$1" "$2")
  is_true "$a0_c0 > 150 && $a0_c0 < 210" || fail "$raw: A and C are $a0_c0 degrees apart, near the symmetric state"
  is_true "$a0_b0 > 0 && $a0_b0 < 180" || fail "$raw: b0 is $a0_b0 degrees after a0, the reversed order"
  echo "$a0_c0 $a0_b0"
}

# Band and vctrl
search_deck
simulate search.sp
band=$(deck_value search.sp band)
vctrl=$(deck_value search.sp next_volts)
frequency=$(deck_value search.sp first_frequency)
band=$(awk -v b="$band" 'BEGIN { printf "%d", b + 0.5 }')
is_true "$frequency > 0" || fail "band $band does not oscillate at vctrl $vctrl"
period=$(calc "1 / $frequency")
echo "band = $band"
echo "vctrl_v = $(calc "$vctrl")"
# Tap pairs and paths
start_code 0 6
hold $settle_start
for coarse in 0 1 2 3 4 5; do
  set_code $coarse "${outer[$coarse]}"
  hold $settle_jump
  measure_here $tap_window $coarse "${outer[$coarse]}"
  set_code $coarse "${middle[$coarse]}"
  hold $settle_jump
  measure_here $path_window $coarse "${middle[$coarse]}"
done
timed_deck main "tap pairs and paths"
simulate main.sp main.raw
raw=main.raw
read -r from to _ <<< "${windows[0]}"
order=$(ring_order "$from" "$to")
read -r a0_c0 a0_b0 <<< "$order"
echo "a0_c0_deg = $a0_c0"
echo "a0_b0_deg = $a0_b0"

# Frequency at the fine code of the search (the fine code moves it by about 1 %)
for entry in "${windows[@]}"; do
  read -r from to _ fine <<< "$entry"
  [ "$fine" = 6 ] && break
done
measured=$("$meas" freq "$raw" xcore.a0 --from "$from" --to "$to" | value freq_hz) || fail "no frequency in $raw"
[ -n "$measured" ] || fail "no frequency in $raw"
echo "pair_mhz = $(calc "$measured / 1e6")"
is_true "$measured > 0.98 * $target && $measured < 1.02 * $target" \
  || fail "the core runs at $measured Hz, more than 2 % from the target"

declare -A tap=() mux=() common=()
for entry in "${windows[@]}"; do
  read -r from to coarse fine <<< "$entry"
  for pair in 0 1 2 3 4 5; do
    reading=$(phase "xcore.${p_taps[$pair]}" "xcore.${n_taps[$pair]}" "$from" "$to")
    tap[$pair,$fine]=$(fold "$reading - 180")
  done
  [ "$fine" = "${middle[$coarse]}" ] || continue
  p_in=$(phase "xcore.${p_taps[$coarse]}" mux_dat_p "$from" "$to")
  n_in=$(phase "xcore.${n_taps[$coarse]}" mux_dat_n "$from" "$to")
  p_out=$(phase mux_dat_p dat_p "$from" "$to")
  n_out=$(phase mux_dat_n dat_n "$from" "$to")
  mux[$coarse]=$(fold "$n_in - $p_in")
  common[$coarse]=$(fold "$n_out - $p_out")
done

# Sum of the parts for each code
worst=0 worst_code=0 tap_max=0 path_max=0
: > pair_codes.txt
for coarse in 0 1 2 3 4 5; do
  path=$(calc "${mux[$coarse]} + ${common[$coarse]}")
  path_max=$(calc "max(abs($path), $path_max)")
  for fine in $(seq 0 11); do
    code=$(( 12 * coarse + fine ))
    part=${tap[$coarse,$fine]}
    total=$(calc "$part + $path")
    echo "$code $total $part ${mux[$coarse]} ${common[$coarse]}" >> pair_codes.txt
    tap_max=$(calc "max(abs($part), $tap_max)")
    if is_true "$(calc "abs($total) > abs($worst)")"; then
      worst=$total worst_code=$code
    fi
  done
done
echo "tap_max_deg = $tap_max"
echo "path_max_deg = $path_max"
echo "skew_code = $worst_code"
echo "skew_deg = $worst"

# Direct sweep check, on request
if [ "${PAIR_DIRECT:-0}" = 1 ]; then
  direct_cpu=$(cpu_seconds)
  start_code 0 6
  hold $settle_start
  for coarse in 0 1 2 3 4 5; do
    for fine in $(seq 0 11); do
      set_code $coarse "$fine"
      if [ "$fine" = 0 ]; then hold $settle_select; else hold $settle_fine; fi
      measure_here $path_window $coarse "$fine"
    done
  done
  timed_deck direct "direct sweep"
  simulate direct.sp direct.raw
  raw=direct.raw
  read -r from to _ <<< "${windows[0]}"
  ring_order "$from" "$to" > /dev/null
  declare -A direct=()
  for entry in "${windows[@]}"; do
    read -r from to coarse fine <<< "$entry"
    reading=$(phase dat_p dat_n "$from" "$to")
    direct[$(( 12 * coarse + fine ))]=$(fold "$reading - 180")
  done
  error=0 direct_worst=0 direct_code=0
  : > pair_direct.txt
  while read -r code total _; do
    echo "$code ${direct[$code]} $total" >> pair_direct.txt
    error=$(calc "max(abs(${direct[$code]} - ($total)), $error)")
    if is_true "$(calc "abs(${direct[$code]}) > abs($direct_worst)")"; then
      direct_worst=${direct[$code]} direct_code=$code
    fi
  done < pair_codes.txt
  echo "skew_direct_deg = $direct_worst"
  echo "skew_direct_code = $direct_code"
  echo "decomposition_error_deg = $error"
  echo "direct_cpu_s = $(cpu_since "$direct_cpu")"
fi

# Waveforms are removed once read (about 1 MB a sample), decks and logs stay for a rerun
rm -f main.raw direct.raw
echo "pair_cpu_s = $(cpu_since "$start_cpu")"
