#!/usr/bin/env bash
# Core bench: all 72 phase codes at 600 MHz in one transient, data lane against clock lane
set -euo pipefail

bench=core
source benches/lib/bench.sh
cd "$work"

target_hz=600e6
step=33p
codes=72
region=12

# Transient plan in ns. Every decoder edge that changes t or sel is one step, and each step waits
# for the settled read of the one before. A code is read over the window_ns before its read time, which starts
# fine_ns after a fine step and boundary_ns after a tap switch, and moves on by extend_ns until
# dat_p's first and last edges in the window sit within drift_limit degrees of each other against
# clk_p. After a tap switch the rings turn back over a whole span.
start_ns=30
fine_ns=7
boundary_ns=15
window_ns=5
extend_ns=2.5
extensions=8
drift_limit=0.5

# Oscillator points from the quadrature start, read over the last 6 ns
point_ns=12
read_from_ns=6

start_cpu=$(cpu_seconds)

# Kit inverter from a driver input onto a core pin
drive() { echo "xdrive_$2 $1 0 0 io io $2 sky130_fd_sc_hd__inv_1"; }

# Core, bias and the top's output path into 25 fF. The t and sel driver inputs are left to the
# caller.
core_deck() {
  local title=$1 band=$2 volts=$3 k lane
  deck_head "$title"
  drivers
  echo "vctrl vctrl 0 $volts"
  echo "vicp vdd icp 0"

  pin[vdd]=vdd pin[vss]=0 pin[en]=hi pin[icp0]=lo pin[icp1]=lo pin[icp]=icp pin[idac]=idac
  instance xbias safiq_bias

  for k in 0 1 2; do
    driven_pin band$k $(( band >> k & 1 ))
    pin[band$k]=band$k
  done
  for k in $(seq 0 11); do
    drive t${k}_in t$k
    pin[t$k]=t$k
  done
  for k in $(seq 0 5); do
    drive sel${k}_in selp$k
    drive sel${k}_in seln$k
    pin[selp$k]=selp$k pin[seln$k]=seln$k
  done
  pin[vctrl]=vctrl
  for lane in clk_p clk_n dat_p dat_n; do pin[mux_$lane]=mux_$lane; done
  instance xcore safiq_core

  output_path
  for lane in clk_p clk_n dat_p dat_n; do echo "cload_$lane $lane 0 25f"; done

  echo ".option method=trap klu noinit"
}

# Oscillator points
# Every point is a cold quadrature start at the middle fine code on tap 0. One ngspice in pipe mode
# runs them all, because expanding the kit models and the extracted rings costs as much CPU as a
# point's transient and is done once this way.
{
  core_deck "core oscillator points" 0 0
  for k in $(seq 0 11); do echo "vt${k}_in t${k}_in 0 $(drive_level $(( k < 6 )))"; done
  for k in $(seq 0 5); do echo "vsel${k}_in sel${k}_in 0 $(drive_level $(( k == 0 )))"; done
  ring_start xcore. 1 quadrature
  echo ".save v(xcore.a0)"
  echo ".control"
  echo "set num_threads=1"
  echo ".endc"
  echo ".end"
} > oscillator.sp

session_start oscillator

# Frequency of one point, band and vctrl in volts
oscillator_point() {
  local name=$1 band=$2 volts=$3 k hz
  local -a commands=()
  for k in 0 1 2; do commands+=("alter vband${k}_in dc = $(drive_level $(( band >> k & 1 )))"); done
  commands+=("alter vctrl dc = $volts" "tran $step ${point_ns}n" "write $name.raw")
  ask "${commands[@]}"
  [ -s "$name.raw" ] || fail "ngspice wrote no $name.raw, see $work/oscillator.log"
  hz=$("$meas" freq "$name.raw" xcore.a0 --from ${read_from_ns}e-9 --to ${point_ns}e-9 | value freq_hz)
  [ -n "$hz" ] || fail "no frequency in $name.raw"
  echo "$hz"
}

# Band nearest 600 MHz at the middle preset, by bisection over the band code (frequency falls as
# the code rises)
middle=$(calc "0.78 * $vdd")
declare -A band_hz=()
measure_band() {
  [ -n "${band_hz[$1]:-}" ] && return
  band_hz[$1]=$(oscillator_point "band$1" "$1" "$middle")
  echo "band${1}_mid_mhz = $(calc "${band_hz[$1]} / 1e6")"
}
low=0 high=8
while [ $low -lt $high ]; do
  band=$(( (low + high) / 2 ))
  measure_band $band
  if is_true "${band_hz[$band]} >= $target_hz"; then low=$(( band + 1 )); else high=$band; fi
done
band=$(( low > 7 ? 7 : low ))
measure_band $band
if [ $band -gt 0 ]; then
  measure_band $(( band - 1 ))
  is_true "$(calc "abs(${band_hz[$((band - 1))]} - $target_hz)") < $(calc "abs(${band_hz[$band]} - $target_hz)")" &&
    band=$(( band - 1 ))
fi

# vctrl for 600 MHz in that band, one secant step from a second point and one refinement. The pump
# works up to vdd - 0.2 V; the bench still runs above that and prints the headroom, because the band
# plan and not the interpolator decides whether the loop reaches 600 MHz.
f_middle=${band_hz[$band]}
other=$(calc "$middle + ($f_middle > $target_hz ? -0.08 : 0.08)")
f_other=$(oscillator_point slope "$band" "$other")
gain=$(calc "($f_other - $f_middle) / ($other - $middle)")
is_true "$gain > 0" || fail "oscillator gain is not positive in band $band"
vctrl=$(calc "$other + ($target_hz - $f_other) / $gain")
is_true "$vctrl > 0.3 && $vctrl < $vdd" || fail "vctrl for 600 MHz ($vctrl V) lies outside the supply"
f_refine=$(oscillator_point refine "$band" "$vctrl")
gain=$(calc "($f_refine - $f_other) / ($vctrl - $other)")
is_true "$gain > 0" || fail "oscillator gain is not positive in band $band"
vctrl=$(calc "$vctrl + ($target_hz - $f_refine) / $gain")
is_true "$vctrl > 0.3 && $vctrl < $vdd" || fail "vctrl for 600 MHz ($vctrl V) lies outside the supply"

session_end
echo "oscillator_cpu_s = $(cpu_since "$start_cpu")"

echo "band = $band"
echo "vctrl_v = $vctrl"
echo "pump_headroom_v = $(calc "$vdd - 0.2 - $vctrl")"
echo "refine_error_mhz = $(calc "($f_refine - $target_hz) / 1e6")"

# Decoder trace, the real safiq_phase_dec walked through every code
make -C "$root/rtl" phase-trace TRACE_DIR="$work/trace" > trace.log 2>&1 ||
  fail "the decoder trace did not run, see $work/trace.log"
[ -s trace/phase_trace.txt ] || fail "the decoder wrote no trace, see $work/trace.log"

# One line for the first edge and for every edge that changes t or sel: the twelve t bits and six
# sel bits, lowest first, and the code shown, or -1 while sel is not a single tap or t is not a
# thermometer
awk 'BEGIN { for (i = 0; i < 16; i++) digit[substr("0123456789abcdef", i + 1, 1)] = i }
  $1 != "edge" { next }
  NF != 8 || $5 != "t" || $7 != "sel" || length($6) != 3 || $6 !~ /^[0-9a-f]+$/ ||
    length($8) != 6 || $8 !~ /^[01]+$/ { bad = 1; exit }
  {
    edges++
    value = 0
    for (i = 1; i <= 3; i++) value = 16 * value + digit[substr($6, i, 1)]
    t = ""; units = 0; thermometer = 1
    for (k = 0; k < 12; k++) {
      bit = int(value / 2 ^ k) % 2
      t = t bit
      if (bit && units < k) thermometer = 0
      units += bit
    }
    sel = ""; taps = 0
    for (k = 0; k < 6; k++) {
      bit = substr($8, 6 - k, 1)
      sel = sel bit
      if (bit == 1) { taps++; tap = k }
    }
    if (t sel == last) next
    last = t sel
    print t, sel, (taps == 1 && thermometer ? 12 * tap + units : -1)
  }
  END { if (bad || edges == 0) exit 1 }' trace/phase_trace.txt > steps.txt ||
  fail "unparsed line or no edge in $work/trace/phase_trace.txt"

declare -a step_t=() step_sel=() step_code=()
while read -r bits taps shown; do
  step_t+=("$bits") step_sel+=("$taps") step_code+=("$shown")
done < steps.txt
steps=${#step_code[@]}
shown=$(printf '%s\n' "${step_code[@]}" | awk '$1 >= 0' | sort -un | wc -l)
[ "$shown" -eq $codes ] || fail "the decoder trace shows $shown codes, $codes expected"
[ "${step_code[0]}" -eq 0 ] || fail "the decoder trace starts at code ${step_code[0]}, not 0"

# Code sweep from the symmetric start, one ngspice session paused at every step and read
{
  core_deck "core code sweep" "$band" "$vctrl"
  for j in $(seq 0 11); do echo "vt${j}_in t${j}_in 0 dc $(drive_level ${step_t[0]:j:1})"; done
  for j in $(seq 0 5); do echo "vsel${j}_in sel${j}_in 0 dc $(drive_level ${step_sel[0]:j:1})"; done
  ring_start xcore. 1 symmetric
  echo ".save v(clk_p) v(dat_p) v(dat_n) v(xcore.a0) v(xcore.b0) v(xcore.c0) v(xcore.d0)"
  echo ".control"
  echo "set num_threads=1"
  echo ".endc"
  echo ".end"
} > sweep.sp

session_start sweep

# The transient is set up to its longest possible plan and paused at every step
limit_ns=$(calc "$start_ns + $steps * ($boundary_ns + $extensions * $extend_ns) + 10")
running=0
run_to() {
  local stop
  stop=$(calc "$1 + 0.05")
  if (( running )); then
    ask "delete all" "stop when time > ${stop}n" "resume"
  else
    ask "stop when time > ${stop}n" "tran $step ${limit_ns}n"
    running=1
  fi
}

# Phase movement of dat_p against clk_p over the window that ends at $1 ns: each dat_p edge is
# placed after the clk_p edge before it, in clk_p periods, and the first place is compared with the
# last. Halves of the window hold too few edges for a phase reading of their own, and clk_p is read
# from 2 ns earlier so that the window's first dat_p edge has a clk_p edge before it.
drift_at() {
  local end=$1 from drift
  from=$(calc "$end - $window_ns")
  ask "write check.raw v(clk_p) v(dat_p)"
  drift=$(awk 'NR == FNR { c[++n] = $3; next }
    FNR == 1 { if (n < 2) exit 1; period = (c[n] - c[1]) / (n - 1) }
    { d = $3
      for (i = n; i > 0 && c[i] > d; i--) ;
      if (i == 0) next
      place = 360 * (d - c[i]) / period
      if (!count++) first = place
      last = place
    }
    END {
      if (count < 2) exit 1
      x = last - first; x -= 360 * int(x / 360); if (x > 180) x -= 360; if (x < -180) x += 360
      printf "%.4g\n", (x < 0 ? -x : x)
    }' <("$meas" edges check.raw clk_p --from "$(calc "$from - 2")e-9" --to "${end}e-9") \
       <("$meas" edges check.raw dat_p --from "${from}e-9" --to "${end}e-9")) ||
    fail "fewer than two dat_p edges after clk_p edges in the window ending at $end ns"
  echo "$drift"
}

# Read after a step, at its earliest read time or later until it has settled
extended=0 unsettled=0
read_code() {
  local end=$1 drift k
  run_to "$end"
  for (( k = 0; ; k++ )); do
    drift=$(drift_at "$end")
    is_true "$drift < $drift_limit" && break
    (( k < extensions )) || { unsettled=$(( unsettled + 1 )); break; }
    end=$(calc "$end + $extend_ns")
    run_to "$end"
  done
  (( k == 0 )) || extended=$(( extended + 1 ))
  read_end=$end read_last_drift=$drift
}

# The trace replayed, the changes of one edge at the same instant
declare -a read_from=() read_to=() read_drift=()
read_code $start_ns
read_from[0]=$(calc "$read_end - $window_ns") read_to[0]=$read_end read_drift[0]=$read_last_drift
now=$read_end
for (( i = 1; i < steps; i++ )); do
  commands=()
  for j in $(seq 0 11); do
    [ "${step_t[i]:j:1}" = "${step_t[i - 1]:j:1}" ] ||
      commands+=("alter vt${j}_in dc = $(drive_level ${step_t[i]:j:1})")
  done
  for j in $(seq 0 5); do
    [ "${step_sel[i]:j:1}" = "${step_sel[i - 1]:j:1}" ] ||
      commands+=("alter vsel${j}_in dc = $(drive_level ${step_sel[i]:j:1})")
  done
  ask "${commands[@]}"
  if [ "${step_sel[i]}" = "${step_sel[i - 1]}" ]; then
    read_code "$(calc "$now + $fine_ns")"
  else
    read_code "$(calc "$now + $boundary_ns")"
  fi
  read_from[i]=$(calc "$read_end - $window_ns") read_to[i]=$read_end read_drift[i]=$read_last_drift
  now=$read_end
done
ask "write sweep.raw"
session_end
[ -s sweep.raw ] || fail "ngspice wrote no sweep.raw, see $work/sweep.log"
drift_max=$(printf '%s\n' "${read_drift[@]}" | sort -g | tail -n 1)
echo "sweep_ns = $now"
echo "sweep_steps = $(( steps - 1 ))"
echo "drift_max_deg = $drift_max"
echo "codes_extended = $extended"
echo "codes_unsettled = $unsettled"

# Each code's read is its first, and the return is the first read of code 0 after the start
declare -a code_read=()
return_read=""
for (( i = 0; i < steps; i++ )); do
  code=${step_code[i]}
  (( code >= 0 )) || continue
  if [ -z "${code_read[code]:-}" ]; then
    code_read[code]=$i
  elif (( code == 0 )) && [ -z "$return_read" ]; then
    return_read=$i
  fi
done
[ -n "$return_read" ] || fail "the decoder trace never returns to code 0"

phase() {
  local degrees
  degrees=$("$meas" phase sweep.raw "$1" "$2" --from "$3e-9" --to "$4e-9" | value phase_deg)
  [ -n "$degrees" ] || fail "no phase of $2 against $1 from $3 to $4 ns"
  echo "$degrees"
}

# Rings left the symmetric state in the right order
middle_read=${code_read[6]}
start_c0=$(phase xcore.a0 xcore.c0 ${read_from[0]} ${read_to[0]})
start_b0=$(phase xcore.a0 xcore.b0 ${read_from[0]} ${read_to[0]})
middle_b0=$(phase xcore.a0 xcore.b0 ${read_from[middle_read]} ${read_to[middle_read]})
echo "start_a0_c0_deg = $start_c0"
echo "start_a0_b0_deg = $start_b0"
echo "a0_b0_deg = $middle_b0"

# Read window of every code, for the datasheet's coarse-step plot
for code in $(seq 0 $(( codes - 1 ))); do
  i=${code_read[code]}
  echo "$code ${read_from[i]} ${read_to[i]}"
done > code_windows.txt

# Phase of every code, dat_p against clk_p, and the data pair's error at each code
: > phases.txt
worst_pair=0
for code in $(seq 0 $(( codes - 1 ))); do
  i=${code_read[code]}
  data=$(phase clk_p dat_p ${read_from[i]} ${read_to[i]})
  pair=$(phase dat_p dat_n ${read_from[i]} ${read_to[i]})
  echo "$code $data" >> phases.txt
  worst_pair=$(calc "max(abs($pair - 180), $worst_pair)")
done
echo "pair_error_max_deg = $worst_pair"
back=$(phase clk_p dat_p ${read_from[return_read]} ${read_to[return_read]})
echo "return_error_deg = $(awk -v a="$back" -v b="$(sed -n '1s/^0 //p' phases.txt)" 'BEGIN { d = a - b; d -= 360 * int(d / 360)
  if (d > 180) d -= 360; if (d < -180) d += 360; printf "%.6g", d }')"

"$meas" inl phases.txt --lsb 5 || fail "safiq_meas inl failed on $work/phases.txt"

# Excursion of one crossing, from the step at $1 to the end of the new code's read at $2, with the
# old and new codes' phases $3 and $4: each dat_p edge is placed in the clk_p cycle around it, and
# we print how far the places go outside the interval between the two phases, their lowest and
# highest place against the old phase, and the mean clk_p period in seconds. The cycle's own length
# is used because the rings' turn also moves the clock's period by up to 4 %, which would shift a
# place near 300 degrees by 10.
excursion() {
  local stop
  stop=$(calc "min($2 + 2, $now)")
  awk -v old="$3" -v new="$4" '
    function wrap(x) { x -= 360 * int(x / 360); if (x > 180) x -= 360; if (x <= -180) x += 360; return x }
    NR == FNR { c[++n] = $3; next }
    FNR == 1 {
      if (n < 2) exit 1
      span = wrap(new - old)
      low = span < 0 ? span : 0; high = span > 0 ? span : 0
    }
    { d = $3
      for (i = n; i > 0 && c[i] > d; i--) ;
      if (i == 0 || i == n) next
      x = wrap(360 * (d - c[i]) / (c[i + 1] - c[i]) - old)
      out = x > high ? x - high : (x < low ? low - x : 0)
      if (!count++) { lowest = x; highest = x; worst = out }
      if (x < lowest) lowest = x
      if (x > highest) highest = x
      if (out > worst) worst = out
    }
    END { if (count < 2) exit 1; printf "%.4g %.4g %.4g %.6g\n", worst, lowest, highest, (c[n] - c[1]) / (n - 1) }' \
    <("$meas" edges sweep.raw clk_p --from "$(calc "$1 - 2")e-9" --to "${stop}e-9") \
    <("$meas" edges sweep.raw dat_p --from "$1e-9" --to "$2e-9")
}

# Bad pulses at one pin from 2 ns before the step at $2 to $3, against the clk_p period $4. A
# pulse shorter than 35 % of the period counts, and so does one longer than a whole period, since a
# phase step of a whole span stretches a pulse only to about 67 % and a lost edge leaves at least
# 133 %. An added edge always leaves a short pulse. Two edges of the same sense in a row count, and
# so does a whole period without an edge at either end of the window.
bad_pulses() {
  local from threshold
  from=$(calc "$2 - 2")
  threshold=$(calc "$vdd / 2")
  awk -v period="$4" -v from="${from}e-9" -v to="$3e-9" '
    NR == FNR { rise[++rises] = $3; next }
    { fall[++falls] = $3 }
    END {
      r = 1; f = 1; last = from
      while (r <= rises || f <= falls) {
        if (f > falls || (r <= rises && rise[r] < fall[f])) { time = rise[r++]; sense = 1 }
        else { time = fall[f++]; sense = 0 }
        width = time - last
        if (count++ == 0) {
          if (width > period) bad++
        } else if (sense == last_sense || width < 0.35 * period || width > period) {
          bad++
        }
        last = time; last_sense = sense
      }
      if (to - last > period) bad++
      print bad + 0
    }' \
    <("$meas" edges sweep.raw "$1" --from "${from}e-9" --to "$3e-9" --threshold "$threshold") \
    <("$meas" edges sweep.raw "$1" --from "${from}e-9" --to "$3e-9" --threshold "$threshold" --falling)
}

# Boundary crossings, each from the last read before a tap switch to the first read after it. A
# boundary is named after the code above it, so the 71 to 0 wrap is boundary 0. Each crossing's
# line holds the codes, the step and read end (ns), the old and new phases, the lowest and highest
# edge against the old phase, the excursion (degrees) and the bad pulses.
: > boundary_crossings.txt
declare -A boundary_excursion=()
excursion_max=0 bad_edges=0 crossings=0 last=-1
for (( i = 0; i < steps; i++ )); do
  (( step_code[i] >= 0 )) || continue
  if (( last >= 0 && step_code[i] / region != step_code[last] / region )); then
    from=${step_code[last]} to=${step_code[i]}
    if (( to == (from + 1) % codes )); then
      direction=up boundary=$to
    elif (( to == (from + codes - 1) % codes )); then
      direction=down boundary=$from
    else
      fail "the decoder trace crosses from code $from to $to"
    fi
    step_at=${read_to[last]} end=${read_to[i]}
    old=$(phase clk_p dat_p ${read_from[last]} ${read_to[last]})
    new=$(phase clk_p dat_p ${read_from[i]} ${read_to[i]})
    result=$(excursion "$step_at" "$end" "$old" "$new") ||
      fail "fewer than two dat_p edges after clk_p edges from $step_at to $end ns"
    read -r outside lowest highest period <<< "$result"
    bad=0
    for node in dat_p dat_n; do
      count=$(bad_pulses $node "$step_at" "$end" "$period")
      [[ $count =~ ^[0-9]+$ ]] || fail "no pulse count at $node from $step_at to $end ns"
      bad=$(( bad + count ))
    done
    echo "$from $to $step_at $end $old $new $lowest $highest $outside $bad" >> boundary_crossings.txt
    key=${boundary}_$direction
    boundary_excursion[$key]=$(calc "max($outside, ${boundary_excursion[$key]:-0})")
    excursion_max=$(calc "max($outside, $excursion_max)")
    bad_edges=$(( bad_edges + bad ))
    crossings=$(( crossings + 1 ))
  fi
  last=$i
done
(( crossings > 0 )) || fail "the decoder trace crosses no boundary"
for boundary in $(seq $region $region $(( codes - region ))) 0; do
  for direction in up down; do
    key=${boundary}_$direction
    [ -z "${boundary_excursion[$key]:-}" ] ||
      echo "boundary_${boundary}_${direction}_excursion_deg = ${boundary_excursion[$key]}"
  done
done
echo "boundary_crossings = $crossings"
echo "boundary_excursion_deg = $excursion_max"
echo "boundary_bad_edges = $bad_edges"

echo "core_cpu_s = $(cpu_since "$start_cpu")"
