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

# Transient plan in ns. A code is read over the window_ns before its read time, which starts
# fine_ns after a fine step and boundary_ns after a boundary, and moves on by extend_ns until
# dat_p's first and last edges in the window sit within drift_limit degrees of each other against
# clk_p. At a boundary the two
# taps are ORed for one reference cycle, and after the old tap is dropped the rings turn back over
# the whole fine range while the restorers recover from the OR's duty cycle.
start_ns=30
fine_ns=7
overlap_ns=20
boundary_ns=25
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

: > oscillator.log
coproc session { exec ngspice -p oscillator.sp 2> oscillator.err; }

# Commands to the session. Its reply up to the marker is logged and checked like a batch run.
session_name=oscillator
ask() {
  local line reply=""
  printf '%s\n' "$@" "echo @@ready" >&"${session[1]}"
  while IFS= read -r line <&"${session[0]}"; do
    [ "$line" = "@@ready" ] && break
    reply+="$line"$'\n'
  done
  printf '%s' "$reply" >> $session_name.log
  [ "$line" = "@@ready" ] || fail "the ngspice session ended early, see $work/$session_name.log and $session_name.err"
  if grep -qiE "$ngspice_errors" $session_name.err || grep -qiE "$ngspice_errors" <<< "$reply"; then
    fail "ngspice reported an error in the session, see $work/$session_name.log and $session_name.err"
  fi
}

# Session end, checked
end_session() {
  printf 'quit\n' >&"${session[1]}"
  wait "$session_PID" || fail "ngspice session exited with an error, see $work/$session_name.log and $session_name.err"
  ! grep -qiE "$ngspice_errors" $session_name.err || fail "ngspice reported an error in the session, see $work/$session_name.err"
}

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

end_session
echo "oscillator_cpu_s = $(cpu_since "$start_cpu")"

echo "band = $band"
echo "vctrl_v = $vctrl"
echo "pump_headroom_v = $(calc "$vdd - 0.2 - $vctrl")"
echo "refine_error_mhz = $(calc "($f_refine - $target_hz) / 1e6")"

# Code sweep from the symmetric start, one ngspice session paused at every code change and read
{
  core_deck "core code sweep" "$band" "$vctrl"
  for j in $(seq 0 11); do echo "vt${j}_in t${j}_in 0 dc $(drive_level 0)"; done
  for j in $(seq 0 5); do echo "vsel${j}_in sel${j}_in 0 dc $(drive_level $(( j == 0 )))"; done
  ring_start xcore. 1 symmetric
  echo ".save v(clk_p) v(dat_p) v(dat_n) v(xcore.a0) v(xcore.b0) v(xcore.c0) v(xcore.d0)"
  echo ".control"
  echo "set num_threads=1"
  echo ".endc"
  echo ".end"
} > sweep.sp

: > sweep.log
session_name=sweep
coproc session { exec ngspice -p sweep.sp 2> sweep.err; }

# The transient is set up to its longest possible plan and paused at every step
limit_ns=$(calc "$start_ns + $codes * ($fine_ns + $extensions * $extend_ns) + 6 * ($overlap_ns + $boundary_ns) + 10")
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

# Read of one code, at its earliest read time or later until it has settled
declare -a read_from=() read_to=() read_drift=()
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
driver_level() { ask "alter v${1}_in dc = $(drive_level "$2")"; }

# Code schedule as the decoder runs it, one DAC unit a step. At code 12 c a new tap is asserted,
# the old one is dropped a reference cycle later, and the fine code goes back to 0.
read_code $start_ns
read_from[0]=$(calc "$read_end - $window_ns") read_to[0]=$read_end read_drift[0]=$read_last_drift
now=$read_end
for step_index in $(seq 1 $codes); do
  code=$(( step_index % codes ))
  coarse=$(( code / region )); fine=$(( code % region ))
  if [ $fine -ne 0 ]; then
    driver_level t$(( fine - 1 )) 1
    read_code "$(calc "$now + $fine_ns")"
  else
    old=$(( (coarse + 5) % 6 ))
    driver_level sel$coarse 1
    now=$(calc "$now + $overlap_ns")
    run_to "$now"
    driver_level sel$old 0
    for j in $(seq 0 10); do driver_level t$j 0; done
    read_code "$(calc "$now + $boundary_ns")"
  fi
  if [ $step_index -lt $codes ]; then
    read_from[$code]=$(calc "$read_end - $window_ns") read_to[$code]=$read_end read_drift[$code]=$read_last_drift
  else
    return_from=$(calc "$read_end - $window_ns") return_to=$read_end return_drift=$read_last_drift
  fi
  now=$read_end
done
ask "write sweep.raw"
end_session
[ -s sweep.raw ] || fail "ngspice wrote no sweep.raw, see $work/sweep.log"
drift_max=$(printf '%s\n' "${read_drift[@]}" "$return_drift" | sort -g | tail -n 1)
echo "sweep_ns = $now"
echo "drift_max_deg = $drift_max"
echo "codes_extended = $extended"
echo "codes_unsettled = $unsettled"

phase() {
  local degrees
  degrees=$("$meas" phase sweep.raw "$1" "$2" --from "$3e-9" --to "$4e-9" | value phase_deg)
  [ -n "$degrees" ] || fail "no phase of $2 against $1 from $3 to $4 ns"
  echo "$degrees"
}

# Rings left the symmetric state in the right order
start_c0=$(phase xcore.a0 xcore.c0 ${read_from[0]} ${read_to[0]})
start_b0=$(phase xcore.a0 xcore.b0 ${read_from[0]} ${read_to[0]})
middle_b0=$(phase xcore.a0 xcore.b0 ${read_from[6]} ${read_to[6]})
echo "start_a0_c0_deg = $start_c0"
echo "start_a0_b0_deg = $start_b0"
echo "a0_b0_deg = $middle_b0"

# Read window of every code, for the datasheet's coarse-step plot
for code in $(seq 0 $(( codes - 1 ))); do echo "$code ${read_from[$code]} ${read_to[$code]}"; done > code_windows.txt

# Phase of every code, dat_p against clk_p, and the data pair's error at each code
: > phases.txt
worst_pair=0
for code in $(seq 0 $(( codes - 1 ))); do
  data=$(phase clk_p dat_p ${read_from[$code]} ${read_to[$code]})
  pair=$(phase dat_p dat_n ${read_from[$code]} ${read_to[$code]})
  echo "$code $data" >> phases.txt
  worst_pair=$(calc "max(abs($pair - 180), $worst_pair)")
done
echo "pair_error_max_deg = $worst_pair"
back=$(phase clk_p dat_p $return_from $return_to)
echo "return_error_deg = $(awk -v a="$back" -v b="$(sed -n '1s/^0 //p' phases.txt)" 'BEGIN { d = a - b; d -= 360 * int(d / 360)
  if (d > 180) d -= 360; if (d < -180) d += 360; printf "%.6g", d }')"

"$meas" inl phases.txt --lsb 5 || fail "safiq_meas inl failed on $work/phases.txt"

echo "core_cpu_s = $(cpu_since "$start_cpu")"
