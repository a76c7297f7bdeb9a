#!/usr/bin/env bash
# Loop bench: oscillator points at this corner, preset, 1 ns reference offset, whole transistor loop to lock
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/meas/build/safiq_meas
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -x "$meas" ] || { echo "loop: $meas is missing; run make first" >&2; exit 1; }
cd "$work"

ref_period=20e-9
divide=12
step=33p
enable_ns=60
lock_ns=1600

fail() { echo "loop: $*" >&2; exit 1; }

# ngspice run with its log kept; any error line voids the run
simulate() {
  local deck=$1
  ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || fail "ngspice failed on $deck, see $work/${deck%.sp}.log"
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix' "${deck%.sp}.log"; then
    fail "ngspice reported an error on $deck, see $work/${deck%.sp}.log"
  fi
}

value() { sed -n "s/^$1 = //p" | tail -n 1; }

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }

# Logic levels reach the cells through kit inverters on their own rail, so their current is not counted
drivers() {
  cat <<EOF
vio io 0 {vdd}
vhigh_in high_in 0 0
vlow_in low_in 0 {vdd}
xdrive_high high_in 0 0 io io hi sky130_fd_sc_hd__inv_1
xdrive_low low_in 0 0 io io lo sky130_fd_sc_hd__inv_1
EOF
}

# Level of each control pin: band, pump current, mid phase code, coarse code 0, divide by 6
declare -A level=()
set_levels() {
  local band=$1 icp=$2 k
  level=([en]=1 [preset]=0 [psel]=0 [msel0]=0 [msel1]=1
         [band0]=$(( band & 1 )) [band1]=$(( band >> 1 & 1 )) [band2]=$(( band >> 2 & 1 ))
         [icp0]=$(( icp & 1 )) [icp1]=$(( icp >> 1 & 1 )))
  for k in $(seq 0 11); do level[t$k]=$(( k < 6 ? 1 : 0 )); done
  for k in $(seq 0 5); do level[selp$k]=$(( k == 0 ? 1 : 0 )); level[seln$k]=$(( k == 0 ? 1 : 0 )); done
}

# Nets for a list of pins: the static drivers' outputs
nets() {
  local pin out=""
  for pin in "$@"; do out+=" $([ "${level[$pin]}" = 1 ] && echo hi || echo lo)"; done
  echo "$out"
}

# Ring nodes held at the symmetric state a_j = c_j, b_j = d_j
symmetric_start() {
  local prefix=$1 high=$2
  echo ".ic v($prefix.a0)=0 v($prefix.c0)=0 v($prefix.a1)=$high v($prefix.c1)=$high v($prefix.a2)=0 v($prefix.c2)=0"
  echo ".ic v($prefix.b0)=0 v($prefix.d0)=0 v($prefix.b1)=0 v($prefix.d1)=0 v($prefix.b2)=$high v($prefix.d2)=$high"
}

# Quadrature start for the oscillator points, so each point needs only a short run
quadrature_start() {
  local prefix=$1 high=$2
  echo ".ic v($prefix.a0)=0 v($prefix.a1)=$high v($prefix.a2)=0 v($prefix.c0)=$high v($prefix.c1)=0 v($prefix.c2)=$high"
  echo ".ic v($prefix.b0)=0 v($prefix.b1)=$high v($prefix.b2)=$high v($prefix.d0)=$high v($prefix.d1)=0 v($prefix.d2)=0"
}

# Oscillator deck: bias, core and restorer loads with vctrl from a source, one run per (band, vctrl)
oscillator_deck() {
  local name=$1; shift
  {
    echo "* SAFIQ oscillator points at ${SIGNOFF_CORNER:-corner}"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$root/spice/safiq_top.spice\""
    echo ".include \"$cells\""
    echo ".param vdd=$vdd"
    echo "vdd vdd 0 {vdd}"
    drivers
    echo "vctrl vctrl 0 1"
    echo "vicp vdd icp 0"
    for bit in 0 1 2; do
      echo "vband${bit}_in band${bit}_in 0 {vdd}"
      echo "xdrive_band$bit band${bit}_in 0 0 io io band$bit sky130_fd_sc_hd__inv_1"
    done
    set_levels 0 0
    local core="xcore vdd 0 vctrl idac band0 band1 band2$(nets t{0..11} selp{0..5} seln{0..5})"
    echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
    echo "$core mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
    for lane in clk_p clk_n dat_p dat_n; do echo "xlvl_$lane vdd 0 mux_$lane lvl_$lane safiq_lvl"; done
    quadrature_start xcore 1.0
    echo ".option method=trap klu"
    echo ".save v(xcore.a0) v(xcore.b0) v(xcore.c0) v(xcore.vosc) i(vdd)"
    echo ".control"
    local band volts
    while read -r band volts; do
      for bit in 0 1 2; do
        # band bit set: driver input low, so the inverter drives the bank's switch on
        echo "alter vband${bit}_in dc = $( (( band >> bit & 1 )) && echo 0 || echo "$vdd" )"
      done
      echo "alter vctrl dc = $volts"
      echo "tran $step 60n"
      echo "write ${name}_${band}_${volts}.raw"
    done < <(printf '%s\n' "$@")
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

oscillator_frequency() {
  "$meas" freq "$1" 'xcore.a0' --from 30e-9 --to 60e-9 | value freq_hz
}

# Band at the middle of the usable window, then two points for vctrl and gain
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
middle=$(calc "0.78 * $vdd")
points=()
for band in 0 1 2 3 4 5 6 7; do points+=("$band $middle"); done
oscillator_deck bands "${points[@]}"
simulate bands.sp
best=-1 best_error=1e99
for band in 0 1 2 3 4 5 6 7; do
  frequency=$(oscillator_frequency "bands_${band}_${middle}.raw") || fail "no frequency for band $band"
  echo "band${band}_mid_mhz = $(calc "$frequency / 1e6")"
  error=$(calc "($frequency - 600e6) < 0 ? (600e6 - $frequency) : ($frequency - 600e6)")
  if awk "BEGIN { exit !($error < $best_error) }"; then best=$band best_error=$error; fi
done

low=$(calc "$middle - 0.08")
high=$(calc "$middle + 0.08")
oscillator_deck slope "$best $low" "$best $high"
simulate slope.sp
f_low=$(oscillator_frequency "slope_${best}_${low}.raw")
f_high=$(oscillator_frequency "slope_${best}_${high}.raw")
gain=$(calc "($f_high - $f_low) / ($high - $low)")
awk "BEGIN { exit !($gain > 0) }" || fail "oscillator gain is not positive in band $best"
preset=$(calc "$low + (600e6 - $f_low) / $gain")
awk "BEGIN { exit !($preset > 0.3 && $preset < $vdd - 0.2) }" || fail "vctrl for 600 MHz ($preset V) lies outside the pump window"

# One secant step from the nearer slope point, since the tuning curve bends
oscillator_deck refine "$best $preset"
simulate refine.sp
f_preset=$(oscillator_frequency "refine_${best}_${preset}.raw")
near_v=$low near_f=$f_low
awk "BEGIN { exit !(($preset - $low)^2 > ($preset - $high)^2) }" && near_v=$high near_f=$f_high
gain=$(calc "($f_preset - $near_f) / ($preset - $near_v)")
preset=$(calc "$preset + (600e6 - $f_preset) / $gain")
echo "refine_error_mhz = $(calc "($f_preset - 600e6) / 1e6")"
awk "BEGIN { exit !($preset > 0.3 && $preset < $vdd - 0.2) }" || fail "vctrl for 600 MHz ($preset V) lies outside the pump window"

# Pump current closest to the nominal loop gain Icp R1 Kvco / N (50.8 uA at 600 MHz/V)
icp_code=0 best_gain_error=1e99
for code in 0 1 2 3; do
  current=$(calc "3.17e-6 * (${code} == 0 ? 10 : ${code} == 1 ? 14 : ${code} == 2 ? 20 : 28)")
  ratio=$(calc "$current * $gain / (50.8e-6 * 600e6)")
  error=$(calc "$ratio > 1 ? $ratio - 1 : 1 / $ratio - 1")
  if awk "BEGIN { exit !($error < $best_gain_error) }"; then icp_code=$code best_gain_error=$error; fi
done
echo "band = $best"
echo "kvco_mhz_per_v = $(calc "$gain / 1e6")"
echo "vctrl_core_v = $preset"
echo "icp_code = $icp_code"

# Whole-loop deck, with the pump released at enable_ns once the rings have left the symmetric state
loop_deck() {
  local name=$1 ref_delay=$2 stop_ns=$3 pump=$4
  {
    echo "* SAFIQ closed loop at ${SIGNOFF_CORNER:-corner}"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$root/spice/safiq_top.spice\""
    echo ".include \"$cells\""
    echo ".param vdd=$vdd"
    echo "vdd vdd 0 {vdd}"
    drivers
    echo "vref_source ref_source 0 pulse(0 {vdd} $ref_delay 100p 100p 9.9n 20n)"
    echo "rref ref_source ref_in 1k"
    echo "xref_1 ref_in 0 0 io io ref_b sky130_fd_sc_hd__inv_1"
    echo "xref_2 ref_b 0 0 io io ref sky130_fd_sc_hd__inv_1"
    if [ "$pump" = 1 ]; then
      echo "vpump_in pump_in 0 pwl(0 {vdd} ${enable_ns}n {vdd} $(calc "$enable_ns + 0.1")n 0)"
    else
      echo "vpump_in pump_in 0 {vdd}"
    fi
    echo "xdrive_pump pump_in 0 0 io io cp_en sky130_fd_sc_hd__inv_1"
    set_levels "$best" "$icp_code"
    local top="xtop vdd 0 ref$(nets en) cp_en$(nets preset psel icp0 icp1 band0 band1 band2 msel0 msel1 t{0..11} selp{0..5} seln{0..5})"
    echo "$top clk_p clk_n dat_p dat_n fb safiq_top"
    for lane in clk_p clk_n dat_p dat_n; do echo "cload_$lane $lane 0 25f"; done
    echo ".ic v(xtop.vctrl)=$preset v(xtop.xlpf.vc1)=$preset"
    symmetric_start xtop.xcore 1.0
    echo ".option method=trap klu"
    echo ".save v(ref) v(fb) v(ref_source) v(clk_p) v(clk_n) v(dat_p) v(dat_n) v(xtop.vctrl) v(xtop.xcore.vosc)"
    echo ".save v(xtop.xcore.a0) v(xtop.xcore.b0) v(xtop.xcore.c0) v(xtop.xcore.d0) i(vdd)"
    echo ".control"
    echo "tran $step ${stop_ns}n"
    echo "write $name.raw"
    echo "wrdata $name.txt v(xtop.vctrl) v(xtop.xcore.vosc)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Reference delay that puts the reference 1 ns after the first divided-clock edge past the enable,
# so the loop must pull the phase back
reference_delay() {
  local fb_edge source_edge ref_edge delay
  fb_edge=$("$meas" edges "$1" fb --from ${enable_ns}e-9 --to $((enable_ns + 25))e-9 | value edge | head -n 1)
  [ -n "$fb_edge" ] || fail "no divided clock edge after ${enable_ns} ns in $1"
  source_edge=$("$meas" edges "$1" ref_source --from 0 --to 20e-9 | value edge | head -n 1)
  ref_edge=$("$meas" edges "$1" ref --from 0 --to 20e-9 | value edge | head -n 1)
  delay=$(calc "$fb_edge + 1e-9 - ($ref_edge - $source_edge) - 50e-12")
  calc "$delay - $ref_period * int($delay / $ref_period)"
}

# Open-loop runs with the pump off. The first corrects the preset for what the core deck cannot
# see (restorer, buffer and divider loads, the idle pump's kicks on vctrl). The second, with the
# corrected preset and nearly the final reference timing, places the reference.
loop_deck open 0 $((enable_ns + 25)) 0
simulate open.sp
f_open=$("$meas" freq open.raw fb --from 25e-9 --to $((enable_ns + 25))e-9 | value freq_hz)
echo "open_error_mhz = $(calc "($divide * $f_open - 600e6) / 1e6")"
preset=$(calc "$preset + (600e6 - $divide * $f_open) / $gain")
ref_delay=$(reference_delay open.raw)
loop_deck open "$ref_delay" $((enable_ns + 25)) 0
simulate open.sp
ref_delay=$(reference_delay open.raw)
echo "vctrl_preset_v = $preset"
echo "open_a0_c0_deg = $("$meas" phase open.raw xtop.xcore.a0 xtop.xcore.c0 --from $((enable_ns - 30))e-9 --to ${enable_ns}e-9 | value phase_deg)"

stop=$((enable_ns + lock_ns))
loop_deck lock "$ref_delay" $stop 1
simulate lock.sp

"$meas" lock lock.raw --ref ref --fb fb --out clk_p --n $divide --cycles 10
supply=$("$meas" average lock.raw 'i(vdd)' --from $((stop - 200))e-9 --to ${stop}e-9 | value average)
echo "power_mw = $(calc "-1000 * $supply * $vdd")"
echo "a0_c0_deg = $("$meas" phase lock.raw xtop.xcore.a0 xtop.xcore.c0 --from $((stop - 50))e-9 --to ${stop}e-9 | value phase_deg)"
echo "a0_b0_deg = $("$meas" phase lock.raw xtop.xcore.a0 xtop.xcore.b0 --from $((stop - 50))e-9 --to ${stop}e-9 | value phase_deg)"
echo "vctrl_lock_v = $("$meas" average lock.raw 'v(xtop.vctrl)' --from $((stop - 200))e-9 --to ${stop}e-9 | value average)"

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "loop_cpu_s = $(calc "($end_cpu - $start_cpu) / $(getconf CLK_TCK)")"
