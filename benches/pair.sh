#!/usr/bin/env bash
# Pair bench: data-lane pair at the pins, 72 codes with the corrector held, then closed at the worst
set -euo pipefail

# Statistics over sample folders (benches/pair.sh summary FOLDER), run outside a sign-off
if [ "${1:-}" = summary ]; then
  folder=${2:?usage: benches/pair.sh summary FOLDER}
  files=("$folder"/*/pair_codes.txt)
  [ -f "${files[0]}" ] || { echo "pair: no pair_codes.txt under $folder" >&2; exit 1; }
  for file in "${files[@]}"; do
    [ -s "${file%/*}/pair_closed.txt" ] || { echo "pair: ${file%/*} has no pair_closed.txt" >&2; exit 1; }
  done
  awk -v samples="${#files[@]}" '
    function spread(sum, square) { return sqrt(max(0, square - sum * sum / samples) / (samples - 1)) }
    function max(a, b) { return a > b ? a : b }
    function count_lines() { if (sample && lines != 72) { print "pair: " name " has " lines " codes" > "/dev/stderr"; bad = 1; exit 1 } }
    FILENAME ~ /pair_closed.txt$/ {
      if (FNR != 1 || NF != 6) { print "pair: " FILENAME " is not a closed-loop line" > "/dev/stderr"; bad = 1; exit 1 }
      closed += $3; closed2 += $3 * $3; trim += $4; trim2 += $4 * $4; limited += $5
      next
    }
    FNR == 1 { count_lines(); sample++; worst[sample] = 0; lines = 0; name = FILENAME }
    {
      if (NF != 3 || $1 != FNR - 1) { print "pair: " FILENAME " line " FNR " is not a code line" > "/dev/stderr"; bad = 1; exit 1 }
      code = $1
      total[code] += $2; total2[code] += $2 * $2
      if ($2 * $2 > worst[sample] * worst[sample]) worst[sample] = $2
      lines = FNR
    }
    END {
      if (bad) exit 1
      count_lines()
      if (samples < 2) { print "pair: at least two samples are needed" > "/dev/stderr"; exit 1 }
      printf "| Code | Mean | Sigma |\n"
      printf "|---|---|---|\n"
      for (code = 0; code < 72; code++) {
        sigma = spread(total[code], total2[code])
        printf "| %d | %.2f | %.2f |\n", code, total[code] / samples, sigma
        if (sigma > largest) { largest = sigma; largest_code = code }
        variance += sigma * sigma
      }
      for (i = 1; i <= samples; i++) { mean += worst[i]; square += worst[i] * worst[i] }
      sigma = spread(mean, square); mean /= samples
      closed_sigma = spread(closed, closed2); closed /= samples
      printf "samples = %d\n", samples
      printf "open_sigma_max_deg = %.4g\n", largest
      printf "open_sigma_max_code = %d\n", largest_code
      printf "open_sigma_rms_deg = %.4g\n", sqrt(variance / 72)
      printf "open_worst_mean_deg = %.4g\n", mean
      printf "open_worst_sigma_deg = %.4g\n", sigma
      printf "open_worst_low_deg = %.4g\n", mean - 3 * sigma
      printf "open_worst_high_deg = %.4g\n", mean + 3 * sigma
      printf "skew_mean_deg = %.4g\n", closed
      printf "skew_sigma_deg = %.4g\n", closed_sigma
      printf "skew_low_deg = %.4g\n", closed - 3 * closed_sigma
      printf "skew_high_deg = %.4g\n", closed + 3 * closed_sigma
      printf "trim_mean_mv = %.4g\n", trim / samples
      printf "trim_sigma_mv = %.4g\n", spread(trim, trim2)
      printf "trim_at_limit_samples = %d\n", limited
    }' "${files[@]}" "${files[@]/%pair_codes.txt/pair_closed.txt}"
  exit
fi

bench=pair
source "$(dirname "$0")/lib/bench.sh"
cd "$work"
start_cpu=$(cpu_seconds)

target=600e6

# Time steps a ring cycle, held sweep and closed run
sweep_steps=40
closed_steps=64

# Held sweep in ring cycles. A code is read over a window that starts hold_start, hold_fine or
# hold_select cycles after it is set, and moves on by extend cycles until the pair errors of the
# window's first and last cycles agree within drift_limit degrees. A fine step moves the pair error
# by no more than its cycle-to-cycle spread, so its window starts at the step, and the drift test
# moves on a window whose first cycle it disturbed.
hold_start=14
hold_fine=0
hold_select=8
window=4
extend=2
extensions=6
drift_limit=0.75

# Closed run in ring cycles: windows of closed_window cycles after closed_start, at most
# closed_windows of them, until from one window to the next the pair error moves by less than
# closed_limit degrees and the trim by less than trim_limit mV. The trim test keeps a turning
# point of the loop's ringing, where two windows can read alike, from passing as settled.
closed_start=20
closed_window=8
closed_windows=24
closed_limit=0.1
trim_limit=1

# The corrector is at its limit when one side of its trim stage carries less than this share of
# the tail
limit_share=0.05

pins=(t{0..11} selp{0..5} seln{0..5})
declare -A level=()

code_levels() {
  local coarse=$1 fine=$2 j
  for j in $(seq 0 11); do level[t$j]=$(( j < fine ? 1 : 0 )); done
  for j in $(seq 0 5); do
    level[selp$j]=$(( j == coarse ? 1 : 0 ))
    level[seln$j]=$(( j == coarse ? 1 : 0 ))
  done
}

# Output path of the top with the data restorer's trim on trim_lvl. The two divide-by-2 stages are
# left out: they hang on the clock restorer's outputs, on the ideal vdd, behind the restorer's
# output stage, so neither the rings, vosc nor the data lane sees them, and their flops cost about a
# tenth of each transient.
output_path_tied() {
  local lines
  lines=$(output_path)
  grep -q '^xlvl_dat .* trim_dat trim_ref ' <<< "$lines" || fail "the data restorer is not on trim_dat and trim_ref in $top"
  grep -q ' lvl_clk_p .* safiq_div2$' <<< "$lines" || fail "the divide-by-2 stage is not on lvl_clk_p in $top"
  sed '/^xlvl_dat /s/ trim_dat / trim_lvl /; / safiq_div2$/d' <<< "$lines"
}

# Core, bias, output path and corrector into 25 fF, every control pin through a kit inverter. Every
# deck has the same devices in the same order, so a mismatch sample draws the same values in each,
# and only the net that vtie ties trim_lvl to differs (trim_ref held, trim_dat closed). The held
# sweep lets ngspice bypass a device whose terminal voltages have not moved beyond its tolerances
# since it was last evaluated (bypass), because its errors only rank the codes. The search, whose
# runs each start from a new operating point after an alter, and the closed run, whose error is the
# row's value, evaluate every device at every iteration.
circuit() {
  local title=$1 band=$2 volts=$3 tie=$4 bypass=$5 bit pin lane
  deck_head "$title"
  drivers
  echo "vctrl vctrl 0 $volts"
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  for bit in 0 1 2; do driven_pin "band$bit" $(( band >> bit & 1 )); done
  for pin in "${pins[@]}"; do driven_pin "$pin" "${level[$pin]}"; done
  echo "xcore vdd 0 vctrl idac band0 band1 band2 ${pins[*]}"
  echo "+ mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  output_path_tied
  echo "vtie trim_lvl $tie 0"
  for lane in clk_p clk_n dat_p dat_n; do echo "cload_$lane $lane 0 25f"; done
  echo ".ic v(xdcc.vint)={vdd/2} v(xdcc.zi)={vdd/2} v(xdcc.sp)={vdd/2} v(xdcc.sn)={vdd/2} v(xdcc.sp1)={vdd/2} v(xdcc.sn1)={vdd/2}"
  echo ".option method=trap klu noinit bypass=$bypass"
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
  code_levels 0 6
  {
    circuit "pair bench, band search" 0 "$centre" trim_ref 0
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

# Session deck from the symmetric start, paused and driven through the session
session_deck() {
  local name=$1 title=$2 tie=$3 bypass=$4
  {
    circuit "pair bench, $title" "$band" "$vctrl" "$tie" "$bypass"
    ring_start xcore. 1 symmetric
    echo ".save v(xcore.a0) v(xcore.b0) v(xcore.c0) v(dat_p) v(dat_n) v(trim_lvl) v(trim_ref)"
    echo ".save @m.xdcc.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdcc.xm6.msky130_fd_pr__nfet_01v8[id]"
    echo ".control"
    echo "set num_threads=1"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Session with its transient not started yet
pair_session() {
  session_start "$1"
  running=0
}

# The transient is set up to its longest plan and paused at every read, time in ring cycles
run_to() {
  local stop
  stop=$(precise "($1 + 0.01) * $period")
  if (( running )); then
    ask "delete all" "stop when time > $stop" "resume"
  else
    ask "stop when time > $stop" "tran $step $(precise "$limit * $period") 0 $step"
    running=1
  fi
  ask "write $session_name.raw"
  [ -s "$session_name.raw" ] || fail "ngspice wrote no $session_name.raw, see $work/$session_name.log"
}
drive() { ask "alter v${1}_in dc = $(drive_level "$2")"; }

# Phase of B after A over cycles from and to
phase() {
  local result
  result=$("$meas" phase "$session_name.raw" "$1" "$2" --from "$(precise "$3 * $period")" --to "$(precise "$4 * $period")" | value phase_deg) ||
    fail "no phase $1 to $2 in $session_name.raw"
  [ -n "$result" ] || fail "no phase $1 to $2 in $session_name.raw"
  echo "$result"
}

# Pair error of every dat_p cycle between cycles from and to: the first dat_n rise in the cycle,
# less 180 degrees. Prints the mean and the change from the first cycle to the last.
pair_error() {
  local from to p_edges n_edges
  from=$(precise "$1 * $period") to=$(precise "$2 * $period")
  p_edges=$("$meas" edges "$session_name.raw" dat_p --from "$from" --to "$to") || exit 1
  n_edges=$("$meas" edges "$session_name.raw" dat_n --from "$from" --to "$to") || exit 1
  awk 'NR == FNR { if ($1 == "edge") p[++np] = $3; next }
    $1 == "edge" { n[++nn] = $3 }
    END {
      j = 1
      for (i = 1; i < np; i++) {
        while (j <= nn && n[j] <= p[i]) j++
        if (j > nn || n[j] >= p[i + 1]) exit 1
        error = 360 * (n[j] - p[i]) / (p[i + 1] - p[i]) - 180
        if (!count++) first = error
        sum += error
      }
      if (count < 2) exit 1
      printf "%.6g %.6g\n", sum / count, error - first
    }' <(echo "$p_edges") <(echo "$n_edges") || fail "no pair error in $session_name.raw from cycle $1 to $2"
}
average() {
  local result
  result=$("$meas" average "$session_name.raw" "$1" --from "$(precise "$2 * $period")" --to "$(precise "$3 * $period")" | value average) ||
    fail "no average of $1 in $session_name.raw"
  [ -n "$result" ] || fail "no average of $1 in $session_name.raw"
  echo "$result"
}

# Ring order: A against C near 180 degrees and b0 after a0, not the reversed order
ring_order() {
  local a0_c0 a0_b0
  a0_c0=$(phase xcore.a0 xcore.c0 "$1" "$2")
  a0_b0=$(phase xcore.a0 xcore.b0 "$1" "$2")
  is_true "$a0_c0 > 150 && $a0_c0 < 210" || fail "$session_name: A and C are $a0_c0 degrees apart, near the symmetric state"
  is_true "$a0_b0 > 0 && $a0_b0 < 180" || fail "$session_name: b0 is $a0_b0 degrees after a0, the reversed order"
  echo "$a0_c0 $a0_b0"
}

# One code of the held sweep, read at its earliest time or later until its window's first and last
# cycles agree
extended=0 unsettled=0 drift_max=0
read_code() {
  local end=$1 k reading
  for (( k = 0; ; k++ )); do
    run_to "$end"
    reading=$(pair_error "$(calc "$end - $window")" "$end") || exit 1
    read -r error drift <<< "$reading"
    drift=$(calc "abs($drift)")
    is_true "$drift < $drift_limit" && break
    (( k < extensions )) || { unsettled=$(( unsettled + 1 )); break; }
    end=$(calc "$end + $extend")
  done
  (( k == 0 )) || extended=$(( extended + 1 ))
  drift_max=$(calc "max($drift, $drift_max)")
  now=$end
}

# Band and vctrl
search_cpu=$(cpu_seconds)
search_deck
simulate search.sp
band=$(deck_value search.sp band)
vctrl=$(deck_value search.sp next_volts)
frequency=$(deck_value search.sp first_frequency)
band=$(awk -v b="$band" 'BEGIN { printf "%d", b + 0.5 }')
is_true "$frequency > 0" || fail "band $band does not oscillate at vctrl $vctrl"
period=$(precise "1 / $frequency")
echo "band = $band"
echo "vctrl_v = $(calc "$vctrl")"
echo "search_cpu_s = $(cpu_since "$search_cpu")"

# Held sweep
# Coarse codes in turn, the fine code up on even coarse codes and down on odd ones, so that a select
# change leaves the DAC where it is and only the restorer has to recover.
held_cpu=$(cpu_seconds)
code_levels 0 0
session_deck held "72 codes, corrector held" trim_ref 1
pair_session held
step=$(precise "$period / $sweep_steps")
limit=$(( hold_start + 72 * (hold_fine + window + extensions * extend) + 10 ))
declare -A open=() drift_of=()
read_code $(( hold_start + window ))
order=$(ring_order "$(calc "$now - $window")" "$now")
read -r a0_c0 a0_b0 <<< "$order"
open[0]=$error drift_of[0]=$drift
for coarse in 0 1 2 3 4 5; do
  if (( coarse > 0 )); then
    drive selp$(( coarse - 1 )) 0
    drive seln$(( coarse - 1 )) 0
    drive selp$coarse 1
    drive seln$coarse 1
    read_code "$(calc "$now + $hold_select + $window")"
    open[$(( 12 * coarse + fine ))]=$error drift_of[$(( 12 * coarse + fine ))]=$drift
  fi
  for step_index in $(seq 1 11); do
    if (( coarse % 2 == 0 )); then
      fine=$step_index
      drive t$(( fine - 1 )) 1
    else
      fine=$(( 11 - step_index ))
      drive t$fine 0
    fi
    read_code "$(calc "$now + $hold_fine + $window")"
    open[$(( 12 * coarse + fine ))]=$error drift_of[$(( 12 * coarse + fine ))]=$drift
    if (( coarse == 0 && fine == 6 )); then
      measured=$("$meas" freq held.raw xcore.a0 --from "$(precise "($now - $window) * $period")" --to "$(precise "$now * $period")" | value freq_hz) ||
        fail "no frequency in held.raw"
      [ -n "$measured" ] || fail "no frequency in held.raw"
    fi
  done
  (( coarse % 2 == 0 )) && fine=11 || fine=0
done
session_end
echo "a0_c0_deg = $a0_c0"
echo "a0_b0_deg = $a0_b0"
echo "pair_mhz = $(calc "$measured / 1e6")"
is_true "$measured > 0.98 * $target && $measured < 1.02 * $target" \
  || fail "the core runs at $measured Hz, more than 2 % from the target"

# Worst code, held
worst=0 worst_code=-1
: > pair_codes.txt
for code in $(seq 0 71); do
  [ -n "${open[$code]:-}" ] || fail "code $code was not read"
  echo "$code ${open[$code]} ${drift_of[$code]}" >> pair_codes.txt
  if (( worst_code < 0 )) || is_true "abs(${open[$code]}) > abs($worst)"; then
    worst=${open[$code]} worst_code=$code
  fi
done
echo "held_cycles = $(calc "$now")"
echo "codes_extended = $extended"
echo "codes_unsettled = $unsettled"
echo "drift_max_deg = $drift_max"
echo "skew_code = $worst_code"
echo "open_deg = $worst"
echo "held_cpu_s = $(cpu_since "$held_cpu")"

# Closed run at the worst code, from the symmetric start with the integrator balanced
closed_cpu=$(cpu_seconds)
code_levels $(( worst_code / 12 )) $(( worst_code % 12 ))
session_deck closed "corrector closed at code $worst_code" trim_dat 0
pair_session closed
step=$(precise "$period / $closed_steps")
limit=$(( closed_start + closed_windows * closed_window + 10 ))
end=$closed_start previous="" settled=0
for (( k = 1; k <= closed_windows; k++ )); do
  end=$(( end + closed_window ))
  from=$(( end - closed_window ))
  run_to "$end"
  reading=$(pair_error "$from" "$end") || exit 1
  read -r error _ <<< "$reading"
  trim_lvl=$(average trim_lvl "$from" "$end")
  trim_ref=$(average trim_ref "$from" "$end")
  trim=$(calc "1000 * ($trim_lvl - $trim_ref)")
  if [ -n "$previous" ] && is_true "abs($error - ($previous)) < $closed_limit && abs($trim - ($previous_trim)) < $trim_limit"; then
    settled=1
    break
  fi
  previous=$error previous_trim=$trim
done
(( settled )) || fail "the closed loop still moved after $closed_windows windows of $closed_window cycles (last $error degrees, trim $trim mV)"
ring_order "$from" "$end" > /dev/null

# Trim, share of the trim stage's tail on trim_p, and the pins' duty difference as the corrector sees it
side=$(average "i(@m.xdcc.xm5.msky130_fd_pr__nfet_01v8[id])" "$from" "$end")
other=$(average "i(@m.xdcc.xm6.msky130_fd_pr__nfet_01v8[id])" "$from" "$end")
share=$(calc "$side / ($side + $other)")
at_limit=$(is_true "$share < $limit_share || $share > 1 - $limit_share" && echo 1 || echo 0)
read -r edge_from edge_to < <("$meas" edges closed.raw dat_p --from "$(precise "$from * $period")" --to "$(precise "$end * $period")" |
  sed -n 's/^edge = //p' | awk -v period="$period" 'NR == 1 { first = $1 } { last = $1 } END { if (NR > 1) print first / period, last / period }')
[ -n "${edge_to:-}" ] || fail "fewer than two dat_p edges in the last closed window"
pin_p=$(average dat_p "$edge_from" "$edge_to")
pin_n=$(average dat_n "$edge_from" "$edge_to")
residual=$(calc "180 * ($pin_p - $pin_n) / $vdd")
session_end
echo "$worst_code $worst $error $trim $at_limit $residual" > pair_closed.txt
echo "closed_cycles = $end"
echo "trim_mv = $trim"
echo "trim_share = $share"
echo "trim_at_limit = $at_limit"
echo "residual_deg = $residual"
echo "skew_deg = $error"
echo "closed_cpu_s = $(cpu_since "$closed_cpu")"

# Waveforms are removed once read, decks and logs stay for a rerun
rm -f held.raw closed.raw
echo "pair_cpu_s = $(cpu_since "$start_cpu")"
