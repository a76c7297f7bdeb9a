#!/usr/bin/env bash
# Start bench: the core, bias, filter and regulator from vosc = 0 on the sequencer's preset ramp
set -euo pipefail

bench=start
source benches/lib/bench.sh
source benches/lib/oscillator.sh
cd "$work"

start_cpu=$(cpu_seconds)

# The sequencer's start state: bias and regulator on, filter preset to the middle tap, pump off,
# band 0 and code 0 from reset. Every node but the supplies starts at 0 V, and en and preset rise
# after 1 ns.
rise=1e-9
read_time=20e-9
# 50 steps a cycle at band 0's speed at ff and the middle preset
step=19p

# vctrl drive: "drive" (default) or "filter", the filter's own preset alone for 1 us
preset=${START_PRESET:-drive}

# The filter's own preset takes 630 to 790 ns to settle (C1 through the divider), while the order is
# chosen as vosc passes the followers' dead zone. So the bench drives vctrl through 100 ohm as well:
# to 0.4 vdd in 20 ns, where vosc is still below the rings' start, then up to the middle preset in
# 140 ns, and holds it. The ramp's 4.6 to 5.1 mV/ns is a little below the filter preset's own slope
# where the rings start at ff (5.5 mV/ns). The filter's preset stays on underneath.
start_v=$(calc "0.4 * $vdd")
start_time=$(calc "$rise + 20e-9")
top_time=$(calc "$start_time + 140e-9")
settle=120e-9
case $preset in
  drive) stop=${START_STOP:-$(calc "$top_time + $settle")}
         echo "preset_top_ns = $(calc "$top_time * 1e9")" ;;
  filter) stop=${START_STOP:-1000e-9} ;;
  *) fail "START_PRESET must be drive or filter, not $preset" ;;
esac

{
  deck_head "start from vosc = 0"
  drivers
  echo "ven_in en_in 0 pwl(0 $vdd $rise $vdd $(calc "$rise + 1e-10") 0)"
  echo "xdrive_en en_in 0 0 io io en sky130_fd_sc_hd__inv_1"
  echo "vpreset_in preset_in 0 pwl(0 $vdd $rise $vdd $(calc "$rise + 1e-10") 0)"
  echo "xdrive_preset preset_in 0 0 io io preset sky130_fd_sc_hd__inv_1"
  if [ "$preset" = drive ]; then
    echo "vdrive drive 0 pwl(0 0 $rise 0 $start_time $start_v $top_time $mid_v)"
    echo "rdrive drive vctrl 100"
  fi
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 en lo lo icp idac safiq_bias"
  echo "xlpf vdd 0 vctrl preset lo lo safiq_lpf"
  echo "xcore vdd 0 vctrl idac lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo"
  echo "+ hi lo lo lo lo lo hi lo lo lo lo lo mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  output_loads

  # every capacitor of the loop and the rings empty
  echo ".ic v(vctrl)=0 v(xlpf.vc1)=0 v(xcore.vosc)=0 v(xcore.xldo.vgate)=0"
  # The supplies start up, as they are long before reset ends. Stepped from 0 under uic, vdd would
  # kick the regulator's sink gate to vdd, and its 390 ns decay would hold vosc back by 0.15 V.
  echo ".ic v(vdd)=$vdd v(io)=$vdd"
  ring_start xcore. 0 symmetric
  echo ".option method=trap klu noinit"
  echo ".save v(vctrl) v(xcore.vosc) $(printf 'v(xcore.%s) ' "${ring_nodes[@]}")"
  echo ".control"
  echo "set num_threads=1"
  echo "tran $step $stop uic"
  echo "write start.raw"
  echo "rusage time traniter tranpoints rejected"
  echo ".endc"
  echo ".end"
} > start.sp
simulate start.sp start.raw

# Reads end a step before the run's last point
end=$(calc "$stop - 1e-10")
from=$(calc "$end - $read_time")
vosc=$("$meas" average start.raw 'v(xcore.vosc)' --from "$from" --to "$end" | value average)
vctrl=$("$meas" average start.raw 'v(vctrl)' --from "$from" --to "$end" | value average)
[ -n "$vosc" ] && [ -n "$vctrl" ] || fail "no vosc or vctrl at the end of the run"
echo "vctrl_end_v = $vctrl"
echo "vosc_end_v = $vosc"

# Order of the rings over the last read_time, at half of vosc
threshold=$(calc "$vosc / 2")
frequency=$("$meas" freq start.raw xcore.a0 --from "$from" --to "$end" --threshold "$threshold" | value freq_hz)
[ -n "$frequency" ] || fail "the rings do not oscillate at the end of the run"
a0_b0=$("$meas" phase start.raw xcore.a0 xcore.b0 --from "$from" --to "$end" --threshold "$threshold" | value phase_deg)
a0_c0=$("$meas" phase start.raw xcore.a0 xcore.c0 --from "$from" --to "$end" --threshold "$threshold" | value phase_deg)
[ -n "$a0_b0" ] && [ -n "$a0_c0" ] || fail "no ring phases at the end of the run"
echo "start_mhz = $(calc "$frequency / 1e6")"
echo "start_a0_b0_deg = $a0_b0"
echo "start_a0_c0_deg = $a0_c0"
forward=$(is_true "$a0_b0 > 0 && $a0_b0 < 180 && ($a0_c0 - 180)^2 < 400" && echo 1 || echo 0)
echo "forward = $forward"

# Order in each window of read_time from the first a0 edge at 0.4 V, each read at half its own vosc
first=$("$meas" edges start.raw xcore.a0 --from "$rise" --to "$end" --threshold 0.4 | sed -n 's/^edge = //p' | sed -n 1p)
[ -n "$first" ] || fail "a0 never crosses 0.4 V"
echo "first_edge_ns = $(calc "$first * 1e9")"
settled=""
window_start=$first
while is_true "$window_start + $read_time <= $end"; do
  window_end=$(calc "$window_start + $read_time")
  level=$("$meas" average start.raw 'v(xcore.vosc)' --from "$window_start" --to "$window_end" | value average)
  phase=$("$meas" phase start.raw xcore.a0 xcore.b0 --from "$window_start" --to "$window_end" --threshold "$(calc "$level / 2")" 2> /dev/null | value phase_deg || true)
  if [ -n "$phase" ] && is_true "$phase > 0 && $phase < 180"; then
    [ -n "$settled" ] || settled=$window_start
  else
    settled=""
  fi
  window_start=$window_end
done
[ -n "$settled" ] && echo "forward_from_ns = $(calc "$settled * 1e9")"
echo "start_cpu_s = $(cpu_since "$start_cpu")"
