#!/usr/bin/env bash
# Transistor loop runs at one corner, from the fit file that the loop bench's fits wrote
set -euo pipefail

fit=${1:?usage: loop.sh FIT_FILE}
bench=loop
source benches/lib/bench.sh
case $fit in /*) ;; *) fit=$root/$fit ;; esac
[ -r "$fit" ] || fail "no fit file $fit"
model=$root/model/build/safiq_model
[ -x "$model" ] || fail "$model is missing; run make first"
cd "$work"

loop_start=$(cpu_seconds)

target_hz=600e6
m_code=6
divide=12
osc_step=33p

# Open loop: the pump is held off and the divided clock is timed over the last frequency_window.
# The first run starts cold and stops at first_stop. Each later one carries on from the run before
# at its new vctrl, runs at least resume_length and stops idle_margin after a divided-clock edge,
# where the detector waits with both inputs low. Secant steps stop within 0.01 % of the target.
first_stop=90e-9
resume_length=75e-9
frequency_window=60e-9
idle_margin=15e-9
secant_tolerance_pct=0.01
secant_runs=6

# Transistor run: lock cycles before the reference step, then the cycles compared with the model
step_s=1e-9
lock_cycles=2
step_cycles=10

# Ripple: 10 mV peak to peak at 10 MHz through the rail's source resistance, read over two ripple
# periods once onset_time has passed. The loop takes about 300 ns at ss to carry the PFD error to the
# ripple's own mean and pattern, so the read starts one ripple period after that.
ripple_amplitude=5m
ripple_hz=10e6
rail_ohm=0.5
onset_time=400e-9
read_time=200e-9

# Settling run: reference 1 ns behind the divided clock
settle_cycles=100
settle_offset=1e-9

seconds() { awk "BEGIN { printf \"%.12g\\n\", ($1) }"; }

# Fit file lines without comments
fit_lines() { sed 's/#.*//' "$fit" | awk 'NF'; }
fit_lines | tail -n 1 | grep -qx end || fail "$fit does not end with 'end'"

# The band chosen for 600 MHz is the one with three points
band=$(fit_lines | awk '$1 == "band" { count[$2]++ } END { for (b in count) if (count[b] >= 3) print b }')
[ "$(wc -w <<< "$band")" = 1 ] || fail "expected one band with three points in $fit, found '${band}'"
mapfile -t band_points < <(fit_lines | awk -v band="$band" '$1 == "band" && $2 == band { print $3, $4 }' | sort -g)
preset_mid=$(fit_lines | awk '$1 == "preset_v" && $2 == "mid" { print $3 }')
preset_high=$(fit_lines | awk '$1 == "preset_v" && $2 == "high" { print $3 }')
[ -n "$preset_mid" ] && [ -n "$preset_high" ] || fail "no mid or high preset in $fit"

# Band curve read linearly between its points and along its end segments, as the model reads it
curve_hz() {
  printf '%s\n' "${band_points[@]}" | awk -v v="$1" '
    { x[NR] = $1; y[NR] = $2 }
    END {
      i = 1
      while (i < NR - 1 && v > x[i + 1]) i++
      printf "%.9g\n", y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i])
    }'
}
curve_vctrl() {
  printf '%s\n' "${band_points[@]}" | awk -v f="$1" '
    { x[NR] = $1; y[NR] = $2 }
    END {
      i = 1
      while (i < NR - 1 && f > y[i + 1]) i++
      printf "%.9g\n", x[i] + (x[i + 1] - x[i]) * (f - y[i]) / (y[i + 1] - y[i])
    }'
}
curve_gain() {
  local low high
  low=$(curve_hz "$(calc "$1 - 0.01")")
  high=$(curve_hz "$(calc "$1 + 0.01")")
  precise "($high - $low) / 0.02"
}

# Pump code as the band search picks it: Kvco between the mid and high taps, as the logic counts it
# at this supply, against 50.8 uA x 600 MHz/V with 31.7 uA units at ratios 1, 1.4, 2 and 2.8
kvco_taps=$(calc "($(curve_hz "$preset_high") - $(curve_hz "$preset_mid")) / ($preset_high - $preset_mid) * $vdd / 1.8 / 1e6")
icp_code=$(awk -v k="$kvco_taps" 'BEGIN {
  nominal = 50.8 * 600 / 31.7
  print (k >= nominal / 1.1832) ? 0 : (k >= nominal / 1.6733) ? 1 : (k >= nominal / 2.3664) ? 2 : 3 }')
preset=$(curve_vctrl "$target_hz")
gain=$(curve_gain "$preset")
is_true "$gain > 0" || fail "band $band does not rise with vctrl in $fit"
echo "band = $band"
echo "icp_code = $icp_code"
echo "vctrl_fit_v = $preset"
echo "kvco_fit_mhz_per_v = $(calc "$gain / 1e6")"

# Pass device of the regulator, whose drain current is the whole load on vosc
pass_current=$(pass_current xtop.xcore.xldo) || exit 1

# Edge times of a node in a raw file
edge_list() {
  "$meas" edges "$1" "$2" --from "$3" --to "$4" | sed -n 's/^edge = //p'
}

# PFD error (fb minus ref, positive when fb is late) at each ref edge, against the nearest fb edge
pfd_errors() {
  awk 'NR == FNR { fb[++n] = $1; next }
    {
      best = 1
      for (i = 2; i <= n; i++) if ((fb[i] - $1)^2 < (fb[best] - $1)^2) best = i
      printf "%.9g %.6g\n", $1, 1e12 * (fb[best] - $1)
    }' <(printf '%s\n' "$2") <(printf '%s\n' "$1")
}

# CPU seconds of one simulation, run in a subshell so that its children's time is its own
timed_simulate() {
  local deck=$1
  (
    simulate "$deck" "${deck%.sp}.raw" "${deck%.sp}.ic"
    awk -v tick="$(getconf CLK_TCK)" '{ printf "%.1f\n", ($16 + $17) / tick }' "/proc/$BASHPID/stat" > "${deck%.sp}.cpu"
  )
}
run_cpu() { cat "$1.cpu"; }

# Reference clock with rising edges centred on the given times, 100 ps ramps and high for half a
# period, as a pwl that starts at `offset`, so that a run carried on from there sees the same clock
reference_pwl() {
  local offset=$1; shift
  printf '%s\n' "$@" | awk -v offset="$offset" -v vdd="$vdd" -v half="$(calc "$ref_period / 2")" '
    { c = $1
      t[++n] = c - 50e-12; v[n] = 0;   t[++n] = c + 50e-12; v[n] = vdd
      t[++n] = c + half - 50e-12; v[n] = vdd;   t[++n] = c + half + 50e-12; v[n] = 0 }
    END {
      level = 0
      for (i = 1; i <= n && t[i] - offset <= 0; i++) level = v[i]
      if (i > 1 && i <= n && v[i] != v[i - 1])
        level = v[i - 1] + (v[i] - v[i - 1]) * (offset - t[i - 1]) / (t[i] - t[i - 1])
      line = sprintf("pwl(0 %.6g", level)
      for (; i <= n; i++) line = line sprintf(" %.12g %.6g", t[i] - offset, v[i])
      print line ")"
    }'
}

# Reference edges every period from `first` up to `last`
periodic() { awk -v first="$1" -v last="$2" -v period="$ref_period" 'BEGIN { for (t = first; t <= last; t += period) printf "%.12g\n", t }'; }

# The whole transistor top: rail through its source resistance, controls through kit inverters,
# reference through 1 k and two kit inverters, 25 fF on every output
top_deck() {
  local name=$1 start=$2 reference=$3 pump=$4 ripple=$5 stop=$6 step=$7 saves=$8 lane
  {
    echo "* SAFIQ loop, $name at $corner"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$top\""
    echo ".include \"$cells\""
    echo ".param vdd=$vdd"
    echo "vrail rail 0 {vdd}"
    echo "vripple rail_sum rail $ripple"
    echo "rrail rail_sum vdd $rail_ohm"
    drivers
    echo "vref_source ref_source 0 $reference"
    echo "rref ref_source ref_in 1k"
    echo "xref_1 ref_in 0 0 io io ref_b sky130_fd_sc_hd__inv_1"
    echo "xref_2 ref_b 0 0 io io ref sky130_fd_sc_hd__inv_1"
    echo "vcp_en_in cp_en_in 0 $pump"
    echo "xdrive_cp_en cp_en_in 0 0 io io cp_en sky130_fd_sc_hd__inv_1"
    control_pins "$band" "$icp_code"
    pin[vdd]=vdd pin[vss]=0 pin[ref]=ref pin[cp_en]=cp_en pin[fb]=fb pin[div2]=div2
    for lane in clk_p clk_n dat_p dat_n; do pin[$lane]=$lane; done
    instance xtop safiq_top
    for lane in clk_p clk_n dat_p dat_n; do echo "cload_$lane $lane 0 25f"; done
    echo "cload_div2 div2 0 25f"
    echo "$start"
    echo ".option method=trap klu"
    echo ".save $saves"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $step $stop 0 $step"
    echo "write $name.raw"
    echo "wrdata $name.txt v(xtop.vctrl) v(xtop.xcore.vosc)"
    # every node at the stop, as .ic lines for a run that carries on from here
    echo "wrnodev $name.ic"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

symmetric_preset() {
  echo ".ic v(xtop.vctrl)=$1 v(xtop.xlpf.vc1)=$1"
  ring_start xtop.xcore. 1.0 symmetric
}

# Start of a run that carries on from another's last point. Nodes driven straight by a source are
# left to the source.
resume_from() {
  [ -s "$1.ic" ] || fail "no node voltages in $work/$1.ic"
  grep '^\.ic' "$1.ic" | grep -vE '^\.ic v\((rail|rail_sum|io|high_in|low_in|ref_source|cp_en_in|cp_en)\) '
}

# Start in lock from the last open run. The open runs leave the detector far from lock (the
# reference is held low, so dn stays on) and the pump held in its dump path. The detector's and the
# pump's nodes are therefore taken from the settling run's last point, where the same detector and
# pump are in lock at this corner and at the same point of the cycle.
resume_in_lock() {
  [ -s settle.ic ] || fail "no node voltages in $work/settle.ic"
  {
    grep -E '^\.ic v\((xcp|xpfd)\.' settle.ic | sed 's/^\.ic v(/.ic v(xtop./'
    grep -E '^\.ic v\((up|upb|dn|dnb)\) ' settle.ic | sed 's/^\.ic v(/.ic v(xtop./'
    resume_from "$1" | grep -vE '^\.ic v\(xtop\.(xcp\.|xpfd\.|(up|upb|dn|dnb)\) )'
  }
}

open_saves="v(fb) v(clk_p) v(xtop.vctrl) v(xtop.xcore.vosc) v(xtop.xcore.a0) v(xtop.xcore.b0) v(xtop.xcore.c0) $pass_current"
run_saves="v(ref) v(fb) v(div2) v(clk_p) v(xtop.vctrl) v(xtop.xcore.vosc) v(xtop.xcore.a0) v(xtop.xcore.b0) v(xtop.xcore.c0) i(vrail)"

# Divided-clock frequency over the window before the run's stop
declare -a open_vctrl=() open_hz=() open_stop=()
open_run() {
  local k=$1 volts=$2 stop=$3 start edges
  open_stop[$k]=$stop
  if (( k == 1 )); then
    start=$(symmetric_preset "$volts")
  else
    # R1 and the regulator's gate RC are left to the operating point, so every node on vctrl starts
    # at the new level. Held at the old one, the gate capacitor pulls vctrl back by most of the step
    # and the frequency then creeps for some 50 ns while C1 recharges it through R1.
    start=$(resume_from "open_$((k - 1))" |
      grep -vE '^\.ic v\(xtop\.(vctrl|xlpf\.(vr1|vc1|xr1a\.rb|xr1b\.rb)|xcore\.xldo\.(vgate|xrg\.rb))\) '
      echo ".ic v(xtop.vctrl)=$volts v(xtop.xlpf.vc1)=$volts")
  fi
  top_deck "open_$k" "$start" "dc 0" "dc {vdd}" "dc 0" "$stop" "$osc_step" "$open_saves"
  timed_simulate "open_$k.sp" || fail "open-loop run $k failed"
  edges=$(edge_list "open_$k.raw" fb "$(calc "$stop - $frequency_window")" "$stop")
  (( $(wc -l <<< "$edges") >= 3 )) || fail "fewer than three divided-clock edges in the window of open run $k"
  open_vctrl[$k]=$volts
  open_hz[$k]=$(awk 'NR == 1 { first = $1 } { last = $1; n = NR } END { printf "%.10g\n", (n - 1) / (last - first) }' <<< "$edges")

  # The rings must have left the symmetric start in the right order, b0 lagging a0, and kept it
  open_a0_c0=$("$meas" phase "open_$k.raw" xtop.xcore.a0 xtop.xcore.c0 --from "$(calc "$stop - 40e-9")" --to "$stop" | value phase_deg)
  open_a0_b0=$("$meas" phase "open_$k.raw" xtop.xcore.a0 xtop.xcore.b0 --from "$(calc "$stop - 40e-9")" --to "$stop" | value phase_deg)
  [ -n "$open_a0_c0" ] && [ -n "$open_a0_b0" ] || fail "no ring phases in open run $k"
  is_true "($open_a0_c0 - 180)^2 <= 100 && $open_a0_b0 > 0 && $open_a0_b0 < 180" ||
    fail "open run $k at vctrl $volts V: the rings ran with a0 to c0 at $open_a0_c0 and a0 to b0 at $open_a0_b0 degrees"
}

# Divided clock of an open run: last edge and period
read_divided_clock() {
  local edges
  edges=$(edge_list "$1.raw" fb 0 "$2")
  (( $(wc -l <<< "$edges") >= 3 )) || fail "fewer than three divided-clock edges in $1"
  fb_last=$(tail -n 1 <<< "$edges")
  fb_period=$(awk '{ t[NR] = $1 } END { printf "%.12g\n", (t[NR] - t[NR - 2]) / 2 }' <<< "$edges")
}

# Divided-clock edge m of the extrapolated run, counted from its first edge past `after`
divided_edge() {
  awk -v last="$fb_last" -v period="$fb_period" -v after="$1" -v m="$2" \
    'BEGIN { j = 0; while (last + j * period < after) j++; printf "%.12g\n", last + (j + m) * period }'
}

# Run 1, settling: PFD, pump, filter, regulator and bias as transistors around a behavioural
# oscillator and divider. The oscillator integrates f(vosc), the band's fitted points carried
# through the regulator with the rings' load on it, and draws load x vosc x f(vosc) from vosc.
# The divider's delay is left out, since a fixed delay only moves the oscillator's phase in lock.
settle_blocks() {
  pin=([vdd]=vdd [vss]=0 [en]=hi [icp]=icp [idac]=idac [ref]=ref [fb]=fb
       [up]=up [upb]=upb [dn]=dn [dnb]=dnb [vctrl]=vctrl [vosc]=vosc [preset]=lo [psel]=lo [plow]=lo
       [icp0]=$( (( icp_code & 1 )) && echo hi || echo lo ) [icp1]=$( (( icp_code >> 1 & 1 )) && echo hi || echo lo ))
  instance xbias safiq_bias
  echo "vidac vdd idac 0"
  instance xpfd safiq_pfd
  pin[en]=cp_en
  instance xcp safiq_cp
  instance xlpf safiq_lpf
  instance xldo safiq_ldo
}

# vosc at each band point, one regulator a point, each loaded at its own frequency
declare -a map_vosc=()
map_regulator() {
  local i=0 point volts hz
  {
    echo "* SAFIQ loop, regulator map at $corner"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".param vdd=$vdd"
    echo "vdd vdd 0 {vdd}"
    for point in "${band_points[@]}"; do
      read -r volts hz <<< "$point"
      i=$(( i + 1 ))
      echo "vctrl_$i vctrl_$i 0 $volts"
      pin=([vdd]=vdd [vss]=0 [vctrl]=vctrl_$i [vosc]=vosc_$i)
      instance "xldo_$i" safiq_ldo
      echo "bload_$i vosc_$i 0 i = $ring_load * v(vosc_$i) * $hz"
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    for i in $(seq 1 "${#band_points[@]}"); do echo "echo \"map_vosc_$i = \$&v(vosc_$i)\""; done
    echo ".endc"
    echo ".end"
  } > settle_map.sp
  simulate settle_map.sp
  for i in $(seq 1 "${#band_points[@]}"); do map_vosc[$i]=$(deck_value settle_map.sp "map_vosc_$i"); done
}

# f(vosc) as the parabola through the band's ends and its point nearest 600 MHz
settle_deck() {
  local first=1 last=${#band_points[@]} middle coefficients frequency first_edge
  middle=$(printf '%s\n' "${band_points[@]}" | awk -v f="$target_hz" '
    { d = ($2 - f)^2; if (NR == 1 || d < best) { best = d; i = NR } } END { print i }')
  (( middle > first && middle < last )) || fail "band $band has no point between its ends near 600 MHz"
  coefficients=$(awk -v x1="${map_vosc[$first]}" -v x2="${map_vosc[$middle]}" -v x3="${map_vosc[$last]}" \
    -v y1="${band_points[$((first - 1))]#* }" -v y2="${band_points[$((middle - 1))]#* }" -v y3="${band_points[$((last - 1))]#* }" 'BEGIN {
      c = ((y3 - y1) / (x3 - x1) - (y2 - y1) / (x2 - x1)) / (x3 - x2)
      b = (y2 - y1) / (x2 - x1) - c * (x1 + x2)
      a = y1 - b * x1 - c * x1 * x1
      printf "%.10g %.10g %.10g\n", a, b, c }')
  read -r curve_a curve_b curve_c <<< "$coefficients"
  frequency="($curve_a + $curve_b * v(vosc) + $curve_c * v(vosc) * v(vosc))"
  first_edge=$(calc "0.25 * $divide / $target_hz")
  settle_stop=$(calc "$first_edge + $settle_offset + $settle_cycles * $ref_period + $idle_margin")
  {
    echo "* SAFIQ loop, settling run at $corner"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$cells\""
    echo ".param vdd=$vdd"
    echo "vdd vdd 0 {vdd}"
    drivers
    echo "vref_source ref_source 0 $(reference_pwl 0 $(periodic "$(calc "$first_edge + $settle_offset")" "$settle_stop"))"
    echo "rref ref_source ref_in 1k"
    echo "xref_1 ref_in 0 0 io io ref_b sky130_fd_sc_hd__inv_1"
    echo "xref_2 ref_b 0 0 io io ref sky130_fd_sc_hd__inv_1"
    # The pump runs from the start, so the run shows the response to the reference offset alone.
    echo "vcp_en_in cp_en_in 0 0"
    echo "xdrive_cp_en cp_en_in 0 0 io io cp_en sky130_fd_sc_hd__inv_1"
    settle_blocks

    # oscillator phase in cycles on 1 pF
    echo "bphase 0 phase i = 1e-12 * $frequency"
    echo "cphase phase 0 1p"
    echo "rphase phase 0 1e15"
    echo "bring vosc 0 i = $ring_load * v(vosc) * $frequency"
    echo "bosc osc 0 v = {vdd} / 2 * (1 + tanh(2 * sin(2 * pi * v(phase))))"

    # divided clock with about 100 ps edges like the reference source, through the same path
    echo "bdivided divided 0 v = {vdd} / 2 * (1 + tanh(70 * sin(2 * pi * v(phase) / $divide)))"
    echo "rdivided divided fb_in 1k"
    echo "xfb_1 fb_in 0 0 io io fb_b sky130_fd_sc_hd__inv_1"
    echo "xfb_2 fb_b 0 0 io io fb sky130_fd_sc_hd__inv_1"

    # both clocks start low, so the detector starts idle
    echo ".ic v(vctrl)=$preset v(xlpf.vc1)=$preset v(phase)=$(calc "0.75 * $divide")"
    echo ".option method=trap klu"
    echo ".save v(ref_source) v(ref) v(fb) v(osc) v(vctrl) v(vosc)"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $osc_step $settle_stop 0 $osc_step"
    echo "write settle.raw"
    echo "wrdata settle.txt v(vctrl) v(vosc)"
    echo "wrnodev settle.ic"
    echo ".endc"
    echo ".end"
  } > settle.sp
}

settle_report() {
  local errors
  echo "# settling run: behavioural oscillator and dividers fitted at $corner around the transistor PFD, pump, filter, regulator and bias, so its lock figures come from the fitted oscillator"
  echo "settle_ring_load_ma = $(calc "$ring_supply * 1e3")"
  echo "settle_kvco_vosc_mhz_per_v = $(calc "($curve_b + 2 * $curve_c * $ring_vosc) / 1e6")"
  "$meas" lock settle.raw --ref ref --fb fb --out osc --n "$divide" --cycles 10 > settle_lock.txt ||
    fail "no lock figures from the settling run"
  sed -n 's/^lock_error_ps = /lock_error_ps = /p; s/^\(bad_counts\|last_error_ps\|settle_time_us\) = /settle_\1 = /p' settle_lock.txt
  errors=$(pfd_errors "$(edge_list settle.raw ref 0 "$settle_stop")" "$(edge_list settle.raw fb 0 "$settle_stop")")
  printf '%s\n' "$errors" > settle_errors.txt
  (( $(wc -l <<< "$errors") >= 20 )) || fail "fewer than 20 reference edges in the settling run"
  echo "settle_start_error_ps = $(awk 'NR == 1 { print $2 }' <<< "$errors")"
  static_offset=$(tail -n 10 <<< "$errors" | awk '{ sum += $2 } END { printf "%.4g\n", sum / NR }')
  echo "static_offset_ps = $static_offset"
  echo "settle_drift_ps = $(tail -n 20 <<< "$errors" | awk '{ e[NR] = $2 } END { for (i = 1; i <= 10; i++) { a += e[i]; b += e[i + 10] } printf "%.3g\n", (b - a) / 10 }')"
  echo "settle_cpu_s = $(run_cpu settle)"

  # Delay from the reference source through its 1 k and two inverters, for the transistor runs
  ref_delay=$(awk 'NR == FNR { s[++n] = $1; next }
    { for (i = n; i > 0; i--) if (s[i] < $1) { sum += $1 - s[i]; m++; break } }
    END { if (m) printf "%.12g\n", sum / m }' <(edge_list settle.raw ref_source 0 "$settle_stop") <(edge_list settle.raw ref 0 "$settle_stop"))
  [ -n "$ref_delay" ] || fail "no reference path delay in the settling run"
}

# Run 2: open-loop secant on the whole transistor top, with the reference held low so that the
# detector leaves vctrl alone
echo "# open-loop secant: every block as transistors with the extracted rings, pump held off, reference low"
k=1
open_run 1 "$preset" "$first_stop"

# The settling run takes the rings' load from this first run and runs beside the secant
window_from=$(calc "$first_stop - $frequency_window")
ring_supply=$("$meas" average open_1.raw "i($pass_current)" --from "$window_from" --to "$first_stop" | value average)
ring_vosc=$("$meas" average open_1.raw 'v(xtop.xcore.vosc)' --from "$window_from" --to "$first_stop" | value average)
[ -n "$ring_supply" ] && [ -n "$ring_vosc" ] || fail "no ring supply reading in open run 1"
ring_load=$(precise "$ring_supply / ($ring_vosc * $divide * ${open_hz[1]})")
map_regulator
settle_deck
timed_simulate settle.sp &
settle_job=$!

# A run can hand on to the transistor runs once it is within tolerance and stops while the divided
# clock is low, between 12 and 18 ns after its last rising edge
while :; do
  error=$(calc "100 * ($divide * ${open_hz[$k]} - $target_hz) / $target_hz")
  echo "open_vctrl_v_$k = ${open_vctrl[$k]}"
  echo "open_error_pct_$k = $error"
  echo "open_cpu_s_$k = $(run_cpu "open_$k")"
  read_divided_clock "open_$k" "${open_stop[$k]}"
  if is_true "${error#-} <= $secant_tolerance_pct"; then
    is_true "${open_stop[$k]} - $fb_last > 12e-9 && ${open_stop[$k]} - $fb_last < 18e-9" && break
    volts=${open_vctrl[$k]}
  elif (( k == 1 )) || is_true "(${open_vctrl[$k]} - ${open_vctrl[$((k - 1))]})^2 < 1e-12"; then
    volts=$(precise "${open_vctrl[$k]} + ($target_hz - $divide * ${open_hz[$k]}) / $gain")
  else
    volts=$(precise "${open_vctrl[$k]} + ($target_hz - $divide * ${open_hz[$k]}) * (${open_vctrl[$k]} - ${open_vctrl[$((k - 1))]}) / ($divide * (${open_hz[$k]} - ${open_hz[$((k - 1))]}))")
  fi
  (( k < secant_runs )) || fail "open-loop frequency still $error % off after $k runs"
  is_true "$volts > 0.3 && $volts < $vdd - 0.2" || fail "secant step puts vctrl at $volts V, outside the pump window"
  stop=$(precise "$(divided_edge "$(calc "${open_stop[$k]} + $resume_length - $idle_margin")" 0) + $idle_margin - ${open_stop[$k]}")
  k=$(( k + 1 ))
  open_run "$k" "$volts" "$stop"
done
final=$k
fork=${open_stop[$final]}
residual=$error
echo "residual_freq_error_pct = $residual"
echo "vctrl_preset_v = ${open_vctrl[$final]}"
echo "open_a0_c0_deg = $open_a0_c0"
echo "open_a0_b0_deg = $open_a0_b0"

wait "$settle_job" || fail "settling run failed, see $work/settle.log"
settle_report

# Runs 3 and 4 carry on from the last open run's stop with the pump released. The step run starts
# with no phase error, as the model does. The ripple run starts at the settling run's static offset,
# so the loop has no slow tail left to settle.
after=$(precise "$fork + 1e-9")
pump_on="dc 0"

# Run 3: transistor step run, lock_cycles in lock, then the reference steps by step_s
step_centres=$(
  for (( m = 0; m < lock_cycles + step_cycles; m++ )); do
    seconds "$(divided_edge "$after" "$m") - $ref_delay + ($m >= $lock_cycles ? $step_s : 0)"
  done)
step_stop=$(precise "$(divided_edge "$after" $(( lock_cycles + step_cycles - 1 ))) + $step_s + $ref_period / 2 - $fork")
top_deck step "$(resume_in_lock "open_$final")" "$(reference_pwl "$fork" $step_centres)" \
  "$pump_on" "dc 0" "$step_stop" "$osc_step" "$run_saves"
timed_simulate step.sp &
step_job=$!

# Run 4: ripple, from the first cycle in lock. The read starts onset_time after the ripple and 2 ns
# before a reference edge. The whole run keeps the 50 steps an output cycle of the runs it carries on
# from, because the rings' frequency moves by about 0.06 % between 50 and 200 steps a cycle, so a
# restart at 200 steps for the read leaves the loop chasing a frequency step right through it.
lead=$(precise "$static_offset * 1e-12")
read_index=$(awk -v first="$(divided_edge "$after" 0)" -v period="$fb_period" -v fork="$fork" -v lead="$lead" -v onset="$onset_time" \
  'BEGIN { m = 0; while (first + m * period - lead - 2e-9 - onset < fork + 2e-9) m++; print m }')
read_start=$(precise "$(divided_edge "$after" "$read_index") - $lead - 2e-9 - $fork")
read_stop=$(precise "$read_start + $read_time + 4e-9")
ripple_start=$(precise "$read_start - $onset_time")
ripple_centres=$(
  for (( m = 0; m <= read_index + 11; m++ )); do
    seconds "$(divided_edge "$after" "$m") - $ref_delay - $lead"
  done)
top_deck ripple "$(resume_in_lock "open_$final")" "$(reference_pwl "$fork" $ripple_centres)" \
  "$pump_on" "sin(0 $ripple_amplitude $ripple_hz $ripple_start 0 0)" "$read_stop" "$osc_step" "$run_saves"
timed_simulate ripple.sp &
ripple_job=$!

# Step run against the model on the same step, with the open-loop residual
wait "$step_job" || fail "transistor step run failed, see $work/step.log"
echo "# step run: every block as transistors with the extracted rings, from the last open run, reference stepped by $(calc "$step_s * 1e12") ps after $lock_cycles cycles in lock"
step_refs=$(edge_list step.raw ref 0 "$step_stop")
step_fbs=$(edge_list step.raw fb 0 "$step_stop")
step_outs=$(edge_list step.raw clk_p 0 "$step_stop")
(( $(wc -l <<< "$step_refs") == lock_cycles + step_cycles )) ||
  fail "expected $(( lock_cycles + step_cycles )) reference edges in the step run, found $(wc -l <<< "$step_refs")"
step_errors=$(pfd_errors "$step_refs" "$step_fbs" | awk '{ print $2 }')
model_out=$("$model" step "$fit" --band "$band" --icp "$icp_code" --m "$m_code" --step-s "$step_s" \
  --cycles "$step_cycles" --freq-error-pct "$residual") || fail "the model's step run failed"

# Output cycles in each reference cycle, between the fb edges nearest its two reference edges
cycle_counts() {
  awk -v refs="$step_refs" -v fbs="$step_fbs" -v outs="$1" 'BEGIN {
    n = split(refs, r, "\n"); nf = split(fbs, f, "\n"); no = split(outs, o, "\n")
    for (i = 1; i <= n; i++) {
      best = 1
      for (j = 2; j <= nf; j++) if ((f[j] - r[i])^2 < (f[best] - r[i])^2) best = j
      near[i] = best
    }
    for (i = 2; i <= n; i++) {
      count = 0
      for (j = 1; j <= no; j++) if (o[j] > f[near[i - 1]] && o[j] <= f[near[i]]) count++
      if (near[i] != near[i - 1] + 1) count = -1
      print count
    }
  }'
}
step_counts=$(cycle_counts "$step_outs")

# Rising edges at the top's div2 port in the same cycles, which the logic's gain counter counts
step_div2s=$(edge_list step.raw div2 0 "$step_stop")
div2_counts=$(cycle_counts "$step_div2s")
for (( m = 1; m <= lock_cycles; m++ )); do
  echo "tr_lock_error_ps_$m = $(sed -n "${m}p" <<< "$step_errors")"
done
worst=0 bad=0 bad_div2=0
: > step_errors.txt
for (( m = 1; m <= step_cycles; m++ )); do
  transistor=$(sed -n "$(( lock_cycles + m ))p" <<< "$step_errors")
  count=$(sed -n "$(( lock_cycles + m - 1 ))p" <<< "$step_counts")
  predicted=$(value "step_error_ps_$m" <<< "$model_out")
  [ -n "$predicted" ] || fail "the model gave no step_error_ps_$m"
  div2_count=$(sed -n "$(( lock_cycles + m - 1 ))p" <<< "$div2_counts")
  echo "tr_count_$m = $count"
  echo "tr_div2_count_$m = $div2_count"
  echo "tr_error_ps_$m = $transistor"
  echo "step_error_ps_$m = $predicted"
  echo "$m $transistor $predicted" >> step_errors.txt
  [ "$count" = "$divide" ] || bad=$(( bad + 1 ))
  [ "$div2_count" = "$(( divide / 2 ))" ] || bad_div2=$(( bad_div2 + 1 ))
  worst=$(calc "(($predicted) - ($transistor))^2 > ($worst)^2 ? ($predicted) - ($transistor) : $worst")
done
first=$(sed -n "$(( lock_cycles + 1 ))p" <<< "$step_errors")
last=$(sed -n "$(( lock_cycles + step_cycles ))p" <<< "$step_errors")
echo "tr_bad_counts = $bad"
echo "tr_bad_div2_counts = $bad_div2"
echo "tr_right_sign = $(is_true "($last - $first) * $first < 0 && ($last)^2 < ($first)^2" && echo 1 || echo 0)"
echo "model_error_pct = $(calc "100 * sqrt(($worst)^2) / ($step_s * 1e12)")"

lock_from=$(sed -n 1p <<< "$step_refs")
lock_to=$(sed -n "$(( lock_cycles + 1 ))p" <<< "$step_refs")
supply=$("$meas" average step.raw 'i(vrail)' --from "$lock_from" --to "$lock_to" | value average)
[ -n "$supply" ] || fail "no rail current in the step run"
echo "power_mw = $(calc "-1000 * $supply * $vdd")"
"$meas" spur step.raw clk_p --from "$lock_from" --to "$lock_to" --fundamental "$target_hz" --offset "$ref_hz" \
  --name-prefix ref_ | grep '^ref_spur_dbc = ' || fail "no reference spur from the step run's cycles in lock"
echo "a0_c0_deg = $("$meas" phase step.raw xtop.xcore.a0 xtop.xcore.c0 --from 0 --to "$lock_to" | value phase_deg)"
echo "a0_b0_deg = $("$meas" phase step.raw xtop.xcore.a0 xtop.xcore.b0 --from 0 --to "$lock_to" | value phase_deg)"
echo "step_cpu_s = $(run_cpu step)"

wait "$ripple_job" || fail "ripple run failed, see $work/ripple.log"
echo "# ripple run: every block as transistors with the extracted rings, in lock, 10 mV peak to peak at 10 MHz on the rail through $rail_ohm ohm"
echo "ripple_start_ns = $(calc "($fork + $ripple_start) * 1e9")"
echo "ripple_onset_ns = $(calc "$onset_time * 1e9")"
echo "ripple_read_ns = $(calc "($fork + $read_start) * 1e9")"
"$meas" jitter ripple.raw clk_p --ref ref --n "$divide" --from "$(calc "$read_start + 1e-9")" \
  --to "$(calc "$read_start + $read_time + 3e-9")" --name-prefix supply_ || fail "no supply jitter from the ripple run"
ripple_errors=$(pfd_errors "$(edge_list ripple.raw ref "$read_start" "$read_stop")" \
  "$(edge_list ripple.raw fb "$(calc "$read_start - 5e-9")" "$read_stop")" | awk '{ print $2 }')
(( $(wc -l <<< "$ripple_errors") == 11 )) || fail "expected eleven reference edges in the ripple read"
echo "ripple_drift_ps = $(awk 'NR <= 5 { a += $1 } NR > 5 && NR <= 10 { b += $1 } END { printf "%.4g\n", (b - a) / 5 }' <<< "$ripple_errors")"
echo "ripple_cpu_s = $(run_cpu ripple)"

echo "loop_cpu_s = $(calc "$(cpu_seconds) - $loop_start")"
