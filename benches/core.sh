#!/usr/bin/env bash
# Core bench: all 72 phase codes at 600 MHz in one transient, data lane against clock lane
set -euo pipefail

bench=core
source "$(dirname "$0")/lib.sh"
cd "$work"

target_hz=600e6
step=33p
codes=72
region=12

# Transient plan in ns. A fine step settles in about four ring cycles. At a boundary the two taps
# are ORed for one reference cycle, and after the old tap is dropped the rings turn back over the
# whole fine range while the restorers recover from the OR's duty cycle.
start_ns=30
fine_ns=7
overlap_ns=20
boundary_ns=25
window_ns=5


simulate() {
  local deck=$1
  ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || fail "ngspice failed on $deck, see $work/${deck%.sp}.log"
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix' "${deck%.sp}.log"; then
    fail "ngspice reported an error on $deck, see $work/${deck%.sp}.log"
  fi
}


# Driver output high for a logic 1, so the PWL input is its complement
level_in() { [ "$1" = 1 ] && echo 0 || echo "$vdd"; }

# Core, bias, restorers and buffers into the pins, every control pin from a kit inverter on its own rail
core_deck() {
  local band=$1 start=$2
  echo "* SAFIQ core at ${SIGNOFF_CORNER:-corner}"
  echo ".include \"$header\""
  echo ".include \"$netlist\""
  echo ".include \"$root/spice/safiq_top.spice\""
  echo ".include \"$cells\""
  echo ".param vdd=$vdd"
  echo "vdd vdd 0 {vdd}"
  echo "vio io 0 {vdd}"
  echo "vhigh_in high_in 0 0"
  echo "vlow_in low_in 0 {vdd}"
  echo "xdrive_high high_in 0 0 io io hi sky130_fd_sc_hd__inv_1"
  echo "xdrive_low low_in 0 0 io io lo sky130_fd_sc_hd__inv_1"
  echo "vctrl vctrl 0 1"
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  local bit
  for bit in 0 1 2; do
    echo "vband${bit}_in band${bit}_in 0 $(level_in $(( band >> bit & 1 )))"
    echo "xdrive_band$bit band${bit}_in 0 0 io io band$bit sky130_fd_sc_hd__inv_1"
  done
  local j
  for j in $(seq 0 11); do echo "xdrive_t$j t${j}_in 0 0 io io t$j sky130_fd_sc_hd__inv_1"; done
  for j in $(seq 0 5); do
    echo "xdrive_selp$j sel${j}_in 0 0 io io selp$j sky130_fd_sc_hd__inv_1"
    echo "xdrive_seln$j sel${j}_in 0 0 io io seln$j sky130_fd_sc_hd__inv_1"
  done
  echo "xcore vdd 0 vctrl idac band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11"
  echo "+ selp0 selp1 selp2 selp3 selp4 selp5 seln0 seln1 seln2 seln3 seln4 seln5"
  echo "+ mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  local lane
  for lane in clk_p clk_n dat_p dat_n; do
    echo "xlvl_$lane vdd 0 mux_$lane lvl_$lane safiq_lvl"
    echo "xbuf_$lane vdd 0 lvl_$lane $lane safiq_buf"
    echo "cload_$lane $lane 0 25f"
  done
  local p=xcore
  if [ "$start" = symmetric ]; then
    echo ".ic v($p.a0)=0 v($p.c0)=0 v($p.a1)=1 v($p.c1)=1 v($p.a2)=0 v($p.c2)=0"
    echo ".ic v($p.b0)=0 v($p.d0)=0 v($p.b1)=0 v($p.d1)=0 v($p.b2)=1 v($p.d2)=1"
  else
    echo ".ic v($p.a0)=0 v($p.a1)=1 v($p.a2)=0 v($p.c0)=1 v($p.c1)=0 v($p.c2)=1"
    echo ".ic v($p.b0)=0 v($p.b1)=1 v($p.b2)=1 v($p.d0)=1 v($p.d1)=0 v($p.d2)=0"
  fi
  echo ".option method=trap klu"
}

# Oscillator points at the middle fine code on tap 0, from a quadrature start
oscillator_deck() {
  local name=$1 band=$2; shift 2
  {
    core_deck "$band" quadrature
    local j
    for j in $(seq 0 11); do echo "vt${j}_in t${j}_in 0 $(level_in $(( j < 6 ? 1 : 0 )))"; done
    for j in $(seq 0 5); do echo "vsel${j}_in sel${j}_in 0 $(level_in $(( j == 0 ? 1 : 0 )))"; done
    echo ".save v(xcore.a0)"
    echo ".control"
    echo "set num_threads=1"
    local volts
    for volts in "$@"; do
      echo "alter vctrl dc = $volts"
      echo "tran $step 12n"
      echo "write ${name}_${volts}.raw"
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  simulate "$name.sp"
}

frequency() {
  local hz
  hz=$("$meas" freq "$1" xcore.a0 --from 6e-9 --to 12e-9 | value freq_hz)
  [ -n "$hz" ] || fail "no frequency in $1"
  echo "$hz"
}

start_cpu=$(cpu_ticks)

# Band nearest 600 MHz at the middle preset, by bisection over the band code (frequency falls as
# the code rises)
middle=$(calc "0.78 * $vdd")
declare -A band_hz=()
measure_band() {
  [ -n "${band_hz[$1]:-}" ] && return
  oscillator_deck "band$1" "$1" "$middle"
  band_hz[$1]=$(frequency "band$1_$middle.raw")
  echo "band${1}_mid_mhz = $(calc "${band_hz[$1]} / 1e6")"
}
low=0 high=8
while [ $low -lt $high ]; do
  band=$(( (low + high) / 2 ))
  measure_band $band
  if awk "BEGIN { exit !(${band_hz[$band]} >= $target_hz) }"; then low=$(( band + 1 )); else high=$band; fi
done
band=$(( low > 7 ? 7 : low ))
measure_band $band
if [ $band -gt 0 ]; then
  measure_band $(( band - 1 ))
  awk "BEGIN { a = ${band_hz[$((band - 1))]} - $target_hz; b = ${band_hz[$band]} - $target_hz
    exit !((a < 0 ? -a : a) < (b < 0 ? -b : b)) }" && band=$(( band - 1 ))
fi

# vctrl for 600 MHz in that band, one secant step from a second point and one refinement. The pump
# works up to vdd - 0.2 V; the bench still runs above that and prints the headroom, because the band
# plan and not the interpolator decides whether the loop reaches 600 MHz.
f_middle=${band_hz[$band]}
other=$(calc "$middle + ($f_middle > $target_hz ? -0.08 : 0.08)")
oscillator_deck slope "$band" "$other"
f_other=$(frequency "slope_$other.raw")
gain=$(calc "($f_other - $f_middle) / ($other - $middle)")
awk "BEGIN { exit !($gain > 0) }" || fail "oscillator gain is not positive in band $band"
vctrl=$(calc "$other + ($target_hz - $f_other) / $gain")
awk "BEGIN { exit !($vctrl > 0.3 && $vctrl < $vdd) }" || fail "vctrl for 600 MHz ($vctrl V) lies outside the supply"
oscillator_deck refine "$band" "$vctrl"
f_refine=$(frequency "refine_$vctrl.raw")
gain=$(calc "($f_refine - $f_other) / ($vctrl - $other)")
awk "BEGIN { exit !($gain > 0) }" || fail "oscillator gain is not positive in band $band"
vctrl=$(calc "$vctrl + ($target_hz - $f_refine) / $gain")
awk "BEGIN { exit !($vctrl > 0.3 && $vctrl < $vdd) }" || fail "vctrl for 600 MHz ($vctrl V) lies outside the supply"
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "pump_headroom_v = $(calc "$vdd - 0.2 - $vctrl")"
echo "refine_error_mhz = $(calc "($f_refine - $target_hz) / 1e6")"

# Code schedule as the decoder runs it, one DAC unit a step. At code 12 c a new tap is asserted,
# the old one is dropped a reference cycle later, and the fine code goes back to 0.
declare -a read_from=() read_to=()
declare -A t_edges=() sel_edges=()
add_edge() {  # array name, pin, time in ns, new logic level
  local -n edges=$1
  edges[$2]+=" $3n $(level_in $4)"
}
for j in $(seq 0 11); do t_edges[t$j]="0 $(level_in 0)"; done
for j in $(seq 0 5); do sel_edges[sel$j]="0 $(level_in $(( j == 0 ? 1 : 0 )))"; done
read_from[0]=$(( start_ns - window_ns )); read_to[0]=$start_ns
now=$start_ns
for step_index in $(seq 1 $codes); do
  code=$(( step_index % codes ))
  coarse=$(( code / region )); fine=$(( code % region ))
  if [ $fine -ne 0 ]; then
    add_edge t_edges t$(( fine - 1 )) $now 1
    now=$(( now + fine_ns ))
  else
    old=$(( (coarse + 5) % 6 ))
    add_edge sel_edges sel$coarse $now 1
    now=$(( now + overlap_ns ))
    add_edge sel_edges sel$old $now 0
    for j in $(seq 0 10); do add_edge t_edges t$j $now 0; done
    now=$(( now + boundary_ns ))
  fi
  if [ $step_index -lt $codes ]; then
    read_from[$code]=$(( now - window_ns )); read_to[$code]=$now
  else
    return_from=$(( now - window_ns )); return_to=$now
  fi
done
stop_ns=$now

# PWL with 100 ps edges
pwl() {
  local -a points=($1) out=() ; local i value previous="" time
  for (( i = 0; i < ${#points[@]}; i += 2 )); do
    time=${points[i]} value=${points[i+1]}
    if [ -n "$previous" ]; then
      out+=("$time" "$previous" "$(calc "${time%n} + 0.1")n" "$value")
    else
      out+=("$time" "$value")
    fi
    previous=$value
  done
  echo "pwl(${out[*]})"
}

{
  core_deck "$band" symmetric
  for j in $(seq 0 11); do echo "vt${j}_in t${j}_in 0 $(pwl "${t_edges[t$j]}")"; done
  for j in $(seq 0 5); do echo "vsel${j}_in sel${j}_in 0 $(pwl "${sel_edges[sel$j]}")"; done
  echo ".save v(clk_p) v(dat_p) v(dat_n) v(xcore.a0) v(xcore.b0) v(xcore.c0) v(xcore.d0)"
  echo ".control"
  echo "set num_threads=1"
  echo "alter vctrl dc = $vctrl"
  echo "tran $step ${stop_ns}n"
  echo "write sweep.raw"
  echo ".endc"
  echo ".end"
} > sweep.sp
simulate sweep.sp
[ -s sweep.raw ] || fail "no waveform from the code sweep"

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
  worst_pair=$(awk -v p="$pair" -v w="$worst_pair" 'BEGIN { e = p - 180; e = e < 0 ? -e : e; printf "%.6g", (e > w ? e : w) }')
done
echo "pair_error_max_deg = $worst_pair"
back=$(phase clk_p dat_p $return_from $return_to)
echo "return_error_deg = $(awk -v a="$back" -v b="$(sed -n '1s/^0 //p' phases.txt)" 'BEGIN { d = a - b; d -= 360 * int(d / 360)
  if (d > 180) d -= 360; if (d < -180) d += 360; printf "%.6g", d }')"

"$meas" inl phases.txt --lsb 5 || fail "safiq_meas inl failed on $work/phases.txt"

echo "core_cpu_s = $(cpu_since "$start_cpu")"
