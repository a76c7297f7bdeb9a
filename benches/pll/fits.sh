#!/usr/bin/env bash
# Block fits at one corner, written as the loop model's fit file
set -euo pipefail

mode=${1:?usage: fits.sh model|loop FIT_FILE}
fit=${2:?usage: fits.sh model|loop FIT_FILE}
case $mode in model|loop) ;; *) echo "fits: unknown mode $mode" >&2; exit 1 ;; esac
bench=$mode
source benches/pll/common.sh
case $fit in /*) ;; *) fit=$root/$fit ;; esac
cd "$work"

target_hz=600e6

# Oscillator points. The first point's period estimate comes from osc_top_hz, above every corner's
# fastest point so that its step holds 50 a cycle. The read lasts osc_read_cycles estimated periods
# and at least osc_read_min, which holds three periods of band 0 at the window's top at ss.
osc_top_hz=1.6e9
osc_read_min=6e-9
osc_settle=8e-9
osc_read_cycles=5

# Pump, fb against ref in each reference cycle
pump_offset_s=500e-12
pump_first_edge=15e-9
pump_offsets=(0 0 0 "$pump_offset_s" "-$pump_offset_s")

# Phase per code, cycles a step. The fine code moves the ring's frequency by a few percent, so a
# read of two nominal cycles can hold only one rising edge; three always hold two.
code_settle_cycles=3
code_read_cycles=3

# Kicks and bias points of the cycle
kicks=24
kick_cycles=5
kick_share=0.02
bias_points=12

# CPU seconds of each part
part_start=$(cpu_seconds)
part_done() {
  local now
  now=$(cpu_seconds)
  echo "fit_${1}_cpu_s = $(calc "$now - $part_start")"
  part_start=$now
}

# Usable window, as the oscillator bench sets it
window_low=$(calc "0.6 * $vdd")
window_high=$(calc "$vdd - 0.2")

# Regulator pass current, the whole vosc load
read -r pass_name pass_model < <(awk '
  tolower($1) == ".subckt" && $2 == "safiq_ldo" { on = 1; next }
  on && tolower($1) == ".ends" { exit }
  on && $2 == "vdd" && $4 == "vosc" { print $1, $6; exit }' "$netlist") || true
[ -n "${pass_name:-}" ] || fail "no pass device from vdd to vosc in safiq_ldo"
pass_current="@m.xcore.xldo.$pass_name.m$pass_model[id]"

# Pin settings as name=net words
set_pins() {
  local setting
  for setting in "$@"; do pin[${setting%%=*}]=${setting#*=}; done
}

# Bias, pump, filter and regulator, pump output through an ammeter
loop_blocks() {
  local suffix=$1; shift
  pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=hi [icp0]=lo [icp1]=lo [icp]=icp$suffix [idac]=idac$suffix
       [up]=up$suffix [upb]=upb$suffix [dn]=dn$suffix [dnb]=dnb$suffix [preset]=lo [psel]=lo [plow]=lo
       [vosc]=vosc$suffix)
  set_pins "$@"
  instance "xbias$suffix" safiq_bias
  # No DAC here, so its reference current returns straight to vdd
  echo "vidac$suffix vdd idac$suffix 0"
  pin[vctrl]=pump$suffix
  instance "xcp$suffix" safiq_cp
  echo "vsense$suffix pump$suffix vctrl$suffix 0"
  pin[vctrl]=vctrl$suffix
  instance "xlpf$suffix" safiq_lpf
  instance "xldo$suffix" safiq_ldo
}

# Clock through 1 k and two kit inverters
clock_path() {
  local source=$1 name=$2
  echo "r${name}_in $source ${name}_in 1k"
  echo "x${name}_1 ${name}_in 0 0 io io ${name}_b sky130_fd_sc_hd__inv_1"
  echo "x${name}_2 ${name}_b 0 0 io io $name sky130_fd_sc_hd__inv_1"
}

# Bias, idle pump, core and restorers
core_lines() {
  local core=$1 band=$2 volts=$3 lane node; shift 3
  echo "vctrl vctrl 0 $volts"
  pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=lo [icp0]=lo [icp1]=lo [icp]=icp [idac]=idac
       [up]=lo [upb]=hi [dn]=lo [dnb]=hi [vctrl]=vctrl)
  instance xbias safiq_bias
  instance xcp safiq_cp
  control_pins "$band" 0
  for lane in clk_p clk_n dat_p dat_n; do pin[mux_$lane]=mux_$lane; done
  for node in "${ring_nodes[@]}" vosc; do pin[$node]=$node; done
  set_pins "$@"
  instance xcore "$core"
  for lane in clk_p clk_n dat_p dat_n; do
    pin=([vdd]=vdd [vss]=0 [in]=mux_$lane [out]=lvl_$lane)
    instance "xlvl_$lane" safiq_lvl
  done
}

# Oscillator deck. A point is "band vctrl estimate", where the estimate is a period in seconds or
# the index of an earlier point in the deck. It sets the step, so it must not exceed the point's own
# period.
oscillator_deck() {
  local name=$1 bit band volts estimate index=0; shift
  {
    deck_head "oscillator points"
    drivers
    for bit in 0 1 2; do driven_pin "band$bit" 0; done
    core_lines safiq_core 0 1 band0=band0 band1=band1 band2=band2
    echo ".option method=trap klu noinit"
    quadrature_start xcore. 1.0
    echo ".save v(xcore.a0) v(xcore.vosc) $pass_current"
    echo ".control"
    echo "set num_threads=1"
    while read -r band volts estimate; do
      for bit in 0 1 2; do echo "alter vband${bit}_in dc = $(drive_level $(( band >> bit & 1 )))"; done
      echo "alter vctrl dc = $volts"
      if [[ $estimate =~ ^[0-9]+$ ]]; then echo "let period = \$period_$estimate"; else echo "let period = $estimate"; fi
      echo "let step = period / 50"
      echo "let read = $osc_read_cycles * period"
      echo "let read = read + ($osc_read_min - read) * ($osc_read_min gt read)"
      echo "let stop = $osc_settle + read"
      echo "set step = \"\$&step\""
      echo "set stop = \"\$&stop\""
      echo "tran \$step \$stop $osc_settle \$step"
      echo "write ${name}_${band}_${volts}.raw"
      echo "echo \"step_$index = \$step\""
      echo "echo \"stop_$index = \$stop\""
      echo "meas tran middle avg v(xcore.vosc)"
      echo "let half = middle / 2"
      echo "set half = \"\$&half\""
      echo "meas tran cycle trig v(xcore.a0) val=\$half rise=1 targ v(xcore.a0) val=\$half rise=2"
      echo "set period_$index = \"\$&cycle\""
      index=$(( index + 1 ))
    done < <(printf '%s\n' "$@")
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Frequency, vosc and supply current of each point
declare -A osc_f=() osc_vosc=() osc_current=()
run_points() {
  local name=$1 point band volts estimate raw stop step window index=0; shift
  oscillator_deck "$name" "$@"
  simulate "$name.sp"
  for point in "$@"; do
    read -r band volts estimate <<< "$point"
    raw=${name}_${band}_${volts}.raw
    [ -s "$raw" ] || fail "no waveform $raw"
    step=$(deck_value "$name.sp" "step_$index")
    stop=$(deck_value "$name.sp" "stop_$index")
    point="$band $volts"
    # The saved run starts at the first step past the settling time, and its end is printed to six digits
    window=(--from "$(calc "$osc_settle + $step")" --to "$(calc "$stop - $step")")
    osc_f[$point]=$("$meas" freq "$raw" xcore.a0 "${window[@]}" | value freq_hz)
    osc_vosc[$point]=$("$meas" average "$raw" 'v(xcore.vosc)' "${window[@]}" | value average)
    osc_current[$point]=$("$meas" average "$raw" "i($pass_current)" "${window[@]}" | value average)
    [ -n "${osc_f[$point]}" ] && [ -n "${osc_vosc[$point]}" ] && [ -n "${osc_current[$point]}" ] ||
      fail "no reading from $raw"
    is_true "${osc_f[$point]} * $step <= 1 / 49.5" ||
      fail "band $band at $volts V runs at ${osc_f[$point]} Hz, faster than its estimate, so under 50 steps a cycle"
    index=$(( index + 1 ))
  done
}

# Band curve between its window ends
band_hz_at() {
  local low=${osc_f[$1 $window_low]} high=${osc_f[$1 $window_high]}
  calc "$low + ($high - $low) * ($2 - $window_low) / ($window_high - $window_low)"
}

band_vctrl_for() {
  local low=${osc_f[$1 $window_low]} high=${osc_f[$1 $window_high]}
  calc "$window_low + ($window_high - $window_low) * ($2 - $low) / ($high - $low)"
}

# Preset taps and time constant
fit_presets() {
  {
    deck_head "preset taps"
    drivers
    echo "vpreset_in preset_in 0 dc 0 pulse({vdd} 0 1n 100p 100p 1 2)"
    echo "xdrive_preset preset_in 0 0 io io preset sky130_fd_sc_hd__inv_1"
    driven_pin psel 0
    driven_pin plow 0
    loop_blocks "" cp_en=lo up=lo upb=hi dn=lo dnb=hi preset=preset psel=psel plow=plow
    echo ".ic v(vctrl)=0 v(xlpf.vc1)=0 v(xldo.vgate)=0"
    echo ".option method=trap klu noinit"
    echo ".save v(vctrl) v(xlpf.vc1) v(preset)"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "echo \"preset_mid_v = \$&v(vctrl)\""
    echo "let target = v(vctrl) * (1 - exp(-1))"
    echo "set target = \"\$&target\""
    echo "alter vpsel_in dc = 0"
    echo "op"
    echo "echo \"preset_high_v = \$&v(vctrl)\""
    echo "alter vpsel_in dc = $vdd"
    echo "alter vplow_in dc = 0"
    echo "op"
    echo "echo \"preset_low_v = \$&v(vctrl)\""
    echo "alter vplow_in dc = $vdd"
    echo "tran 1n $(calc "30 * $ref_period")"
    echo "meas tran closed when v(preset)=$(calc "$vdd / 2") rise=1"
    # vctrl jumps through its own small switch, so C1 on vc1 sets the time constant
    echo "meas tran reached when v(xlpf.vc1)=\$target rise=1"
    echo "let tau = reached - closed"
    echo "echo \"preset_tau_s = \$&tau\""
    echo ".endc"
    echo ".end"
  } > presets.sp
  simulate presets.sp
  preset_mid=$(deck_value presets.sp preset_mid_v)
  preset_high=$(deck_value presets.sp preset_high_v)
  preset_low=$(deck_value presets.sp preset_low_v)
  preset_tau=$(deck_value presets.sp preset_tau_s)
  is_true "$preset_low < $preset_mid && $preset_mid < $preset_high" ||
    fail "preset taps are out of order: low $preset_low, middle $preset_mid, high $preset_high V"
  echo "preset_mid_v = $preset_mid"
  echo "preset_tau_ns = $(calc "$preset_tau * 1e9")"
}

# Every band at both window ends (loop: every band at the middle tap, then the chosen band's ends),
# then the 600 MHz point. Bands slow down from band 0 to 7 and as vctrl falls, and each estimate
# comes from a faster point.
fit_oscillator() {
  local band points=() best=-1 best_error=1e99 error hz fastest
  fastest=$(calc "1 / $osc_top_hz")
  if [ "$mode" = model ]; then
    for band in 0 1 2 3 4 5 6 7; do
      points+=("$band $window_high $( (( band == 0 )) && echo "$fastest" || echo $(( band - 1 )) )")
    done
    for band in 0 1 2 3 4 5 6 7; do
      points+=("$band $window_low $( (( band == 0 )) && echo 0 || echo $(( band + 7 )) )")
    done
    run_points bands "${points[@]}"
    for band in 0 1 2 3 4 5 6 7; do
      is_true "${osc_f[$band $window_high]} > ${osc_f[$band $window_low]}" ||
        fail "band $band does not rise over the window"
      hz=$(band_hz_at "$band" "$preset_mid")
      echo "band${band}_middle_mhz = $(calc "$hz / 1e6")"
      error=$(calc "$hz - $target_hz"); error=${error#-}
      if is_true "$error < $best_error"; then best=$band best_error=$error; fi
    done
  else
    # Nearest band at the middle tap, as the band search keeps it
    for band in 0 1 2 3 4 5 6 7; do
      points+=("$band $preset_mid $( (( band == 0 )) && echo "$fastest" || echo $(( band - 1 )) )")
    done
    run_points search "${points[@]}"
    for band in 0 1 2 3 4 5 6 7; do
      hz=${osc_f[$band $preset_mid]}
      echo "band${band}_middle_mhz = $(calc "$hz / 1e6")"
      error=$(calc "$hz - $target_hz"); error=${error#-}
      if is_true "$error < $best_error"; then best=$band best_error=$error; fi
    done
    run_points ends "$best $window_high $fastest" "$best $window_low 0"
  fi
  chosen=$best

  # 600 MHz point
  local low=${osc_f[$chosen $window_low]} high=${osc_f[$chosen $window_high]}
  is_true "$low < $target_hz && $target_hz < $high" ||
    fail "band $chosen spans $low to $high Hz over the window, so 600 MHz is out of its reach"
  lock_vctrl=$(band_vctrl_for "$chosen" "$target_hz")
  # The curve bends, so the estimate allows the point to run up to 25 % fast
  run_points lock "$chosen $lock_vctrl $(calc "1 / (1.25 * $target_hz)")"
  lock_hz=${osc_f[$chosen $lock_vctrl]}
  lock_vosc=${osc_vosc[$chosen $lock_vctrl]}
  lock_current=${osc_current[$chosen $lock_vctrl]}

  # Ring load slope across the window
  ring_conductance=$(calc "(${osc_current[$chosen $window_high]} - ${osc_current[$chosen $window_low]}) / (${osc_vosc[$chosen $window_high]} - ${osc_vosc[$chosen $window_low]})")
  echo "band_chosen = $chosen"
  echo "lock_vctrl_v = $lock_vctrl"
  echo "lock_mhz = $(calc "$lock_hz / 1e6")"
  echo "kvco_low_mhz_per_v = $(calc "($lock_hz - $low) / ($lock_vctrl - $window_low) / 1e6")"
  echo "kvco_high_mhz_per_v = $(calc "($high - $lock_hz) / ($window_high - $lock_vctrl) / 1e6")"
  echo "ring_current_ma = $(calc "$lock_current * 1e3")"
}

# Filter and regulator AC
fit_filter() {
  {
    deck_head "filter and regulator"
    drivers
    loop_blocks "" up=lo upb=hi dn=lo dnb=hi vosc=vosc
    echo "vhold hold 0 $lock_vctrl"
    # 100 Meg only sets the operating point, and it is far above C1 and C2 at 1 kHz
    echo "rhold hold vctrl 100meg"
    echo "iinj 0 vctrl dc 0 ac 1"
    # Ring load at the lock point
    echo "gring vosc 0 vosc 0 $ring_conductance"
    echo "iring vosc 0 dc $(calc "$lock_current - $ring_conductance * $lock_vosc")"
    echo ".option klu"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    # R1, C1, the gate resistor and C2 follow from the branch voltages at one frequency between the
    # zero and the gate pole
    echo "ac lin 1 1e6 1e6"
    echo "let a = j(v(xlpf.vc1)) * 2 * pi * frequency"
    echo "let b = j(v(xldo.vgate)) * 2 * pi * frequency"
    echo "let det = real(a) * imag(b) - real(b) * imag(a)"
    echo "let c1 = imag(b) / det"
    echo "let c2 = -imag(a) / det"
    echo "let r1 = real((v(vctrl) - v(xlpf.vc1)) / (a * c1))"
    echo "let rg = real((v(vctrl) - v(xldo.vgate)) / (b * c2))"
    echo "echo \"c1_f = \$&c1\""
    echo "echo \"c2_f = \$&c2\""
    echo "echo \"r1_ohm = \$&r1\""
    echo "echo \"gate_ohm = \$&rg\""
    echo "ac dec 20 1e3 1e10"
    echo "let h = v(vosc) / v(xldo.vgate)"
    echo "let hdb = db(h)"
    echo "let gain = mag(h)"
    echo "let dc_gain = gain[0]"
    echo "echo \"ldo_gain = \$&dc_gain\""
    echo "let corner = db(dc_gain) - 3.0103"
    echo "set corner = \"\$&corner\""
    echo "meas ac pole when hdb=\$corner fall=1"
    echo "echo \"ldo_pole_hz = \$&pole\""
    echo "alter iinj acmag = 0"
    echo "alter vdd acmag = 1"
    echo "ac lin 1 1e3 1e3"
    echo "let rail = real(v(vosc))"
    echo "echo \"ldo_rail_gain = \$&rail\""
    echo ".endc"
    echo ".end"
  } > filter.sp
  simulate filter.sp
  local key
  for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain ldo_rail_gain; do
    filter[$key]=$(deck_value filter.sp "$key")
  done
  for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain; do
    is_true "${filter[$key]} > 0" || fail "$key is ${filter[$key]}, not positive"
  done
  echo "r1_kohm = $(calc "${filter[r1_ohm]} / 1e3")"
  echo "c1_pf = $(calc "${filter[c1_f]} * 1e12")"
  echo "gate_kohm = $(calc "${filter[gate_ohm]} / 1e3")"
  echo "c2_pf = $(calc "${filter[c2_f]} * 1e12")"
  echo "ldo_pole_mhz = $(calc "${filter[ldo_pole_hz]} / 1e6")"
  echo "ldo_gain = ${filter[ldo_gain]}"
  echo "ldo_rail_gain = ${filter[ldo_rail_gain]}"
}
declare -A filter=()

# Pump currents and offset charge. Each code has its own path into a filter held at the middle tap.
fit_pump() {
  local code cycle edge wave="" saves=""
  for cycle in "${!pump_offsets[@]}"; do
    edge=$(calc "$pump_first_edge + $cycle * $ref_period + ${pump_offsets[$cycle]}")
    wave+=" $edge 0 $(calc "$edge + 100e-12") {vdd} $(calc "$edge + $ref_period / 2") {vdd} $(calc "$edge + $ref_period / 2 + 100e-12") 0"
  done
  # Both inputs start high, which gives the detector's latches a single operating point
  local start
  start=$(calc "$pump_first_edge - $ref_period / 2")
  {
    deck_head "pump currents"
    drivers
    echo "vref_source ref_source 0 pulse({vdd} 0 $start 100p 100p 9.9n 20n)"
    echo "vfb_source fb_source 0 pwl(0 {vdd} $start {vdd} $(calc "$start + 100e-12") 0$wave)"
    for code in 0 1 2 3; do
      clock_path ref_source "ref_$code"
      clock_path fb_source "fb_$code"
      pin=([vdd]=vdd [vss]=0 [ref]=ref_$code [fb]=fb_$code [up]=up_$code [upb]=upb_$code [dn]=dn_$code [dnb]=dnb_$code)
      instance "xpfd_$code" safiq_pfd
      loop_blocks "_$code" preset=hi \
        icp0=$( (( code & 1 )) && echo hi || echo lo ) icp1=$( (( code >> 1 & 1 )) && echo hi || echo lo )
      saves+=" i(vsense_$code)"
    done
    # A tight reltol resolves the fC of each pulse, so the step can be long between pulses
    echo ".option method=trap klu noinit reltol=1e-4"
    echo ".save$saves"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 100p $(calc "$pump_first_edge + (${#pump_offsets[@]} - 0.5) * $ref_period")"
    echo "write pump.raw"
    echo ".endc"
    echo ".end"
  } > pump.sp
  simulate pump.sp

  # Charge a cycle, window centred on its edge
  local charge=() current from
  for code in 0 1 2 3; do
    for cycle in 2 3 4; do
      from=$(calc "$pump_first_edge + ($cycle - 0.5) * $ref_period")
      current=$("$meas" average pump.raw "i(vsense_$code)" --from "$from" --to "$(calc "$from + $ref_period")" | value average)
      [ -n "$current" ] || fail "no pump current for code $code"
      charge[$cycle]=$(precise "$current * $ref_period")
    done
    pump_up[$code]=$(precise "(${charge[3]} - ${charge[2]}) / $pump_offset_s")
    pump_down[$code]=$(precise "(${charge[2]} - ${charge[4]}) / $pump_offset_s")
    is_true "${pump_up[$code]} > 0 && ${pump_down[$code]} > 0" ||
      fail "pump code $code gives up ${pump_up[$code]} A and down ${pump_down[$code]} A"
    echo "icp${code}_up_ua = $(calc "${pump_up[$code]} * 1e6")"
    echo "icp${code}_down_ua = $(calc "${pump_down[$code]} * 1e6")"
    if [ "$code" = 0 ]; then pump_offset=$(precise "${charge[2]}"); fi
  done
  echo "pump_offset_fc = $(calc "$pump_offset * 1e15")"
}
declare -a pump_up=() pump_down=()

# Detector and divider delays
fit_delays() {
  local period
  period=$(calc "1 / $target_hz")
  {
    deck_head "detector and divider delays"
    drivers
    echo "vclock_source clock_source 0 pulse(0 {vdd} 1n 50p 50p $(calc "$period / 2 - 50e-12") $period)"
    clock_path clock_source clock
    pin=([vdd]=vdd [vss]=0 [clk]=clock [q]=div2_q [qb]=div2_qb)
    instance xdiv2 safiq_div2
    pin=([vdd]=vdd [vss]=0 [clk]=div2_q [sel0]=lo [sel1]=hi [out]=fb)
    instance xdiv456 safiq_div456
    echo "vref_source ref_source 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)"
    clock_path ref_source ref
    pin=([vdd]=vdd [vss]=0 [ref]=ref [fb]=fb [up]=up [upb]=upb [dn]=dn [dnb]=dnb)
    instance xpfd safiq_pfd
    loop_blocks "" up=up upb=upb dn=dn dnb=dnb preset=hi
    echo ".option method=trap klu noinit"
    echo ".save v(clock) v(div2_q) v(fb) v(up) v(dn)"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $(calc "$period / 50") $(calc "5 * $ref_period")"
    echo "write delays.raw"
    echo ".endc"
    echo ".end"
  } > delays.sp
  simulate delays.sp

  local from=$ref_period to
  to=$(calc "5 * $ref_period")
  local clock_hz half_hz fb_hz first second up_width down_width
  clock_hz=$("$meas" freq delays.raw clock --from "$from" --to "$to" | value freq_hz)
  half_hz=$("$meas" freq delays.raw div2_q --from "$from" --to "$to" | value freq_hz)
  fb_hz=$("$meas" freq delays.raw fb --from "$from" --to "$to" | value freq_hz)
  is_true "($fb_hz * 12 - $clock_hz)^2 < (1e-3 * $clock_hz)^2" ||
    fail "the divider gives $fb_hz Hz from $clock_hz Hz, not a twelfth"

  # Clock to div2, then div2 to fb, because each part must stay inside its own clock period
  first=$("$meas" phase delays.raw clock div2_q --from "$from" --to "$to" | value phase_deg)
  second=$("$meas" phase delays.raw div2_q fb --from "$from" --to "$to" | value phase_deg)
  [ -n "$first" ] && [ -n "$second" ] || fail "no divider phase"
  divider_delay=$(precise "$first / 360 / $clock_hz + $second / 360 / $half_hz")

  local hz duty
  read -r hz duty < <("$meas" freq delays.raw up --from "$from" --to "$to" | awk '{ printf "%s ", $3 } END { print "" }')
  up_width=$(calc "$duty / 100 / $hz")
  read -r hz duty < <("$meas" freq delays.raw dn --from "$from" --to "$to" | awk '{ printf "%s ", $3 } END { print "" }')
  down_width=$(calc "$duty / 100 / $hz")
  # The later input's pulse is the reset delay alone, whatever the phase error
  pfd_reset=$(precise "$up_width < $down_width ? $up_width : $down_width")
  is_true "$pfd_reset > 0 && $pfd_reset < 0.25 * $ref_period" || fail "detector pulse width $pfd_reset s is not a reset pulse"
  echo "pfd_reset_ps = $(calc "$pfd_reset * 1e12")"
  echo "divider_delay_ps = $(calc "$divider_delay * 1e12")"
}

# Phase per code over coarse region 0, data lane against clock lane
fit_code_phase() {
  local period step start=$osc_settle k j
  period=$(calc "1 / $lock_hz")
  step=$(calc "($code_settle_cycles + $code_read_cycles) * $period")
  {
    deck_head "phase per code"
    drivers
    for j in $(seq 0 11); do
      echo "vt${j}_in t${j}_in 0 pwl(0 {vdd} $(calc "$start + ($j + 1) * $step") {vdd} $(calc "$start + ($j + 1) * $step + 50e-12") 0)"
      echo "xdrive_t$j t${j}_in 0 0 io io t$j sky130_fd_sc_hd__inv_1"
    done
    core_lines safiq_core "$chosen" "$lock_vctrl" $(for j in $(seq 0 11); do printf 't%s=t%s ' "$j" "$j"; done)
    echo ".option method=trap klu noinit"
    quadrature_start xcore. 1.0
    echo ".save v(mux_clk_p) v(mux_dat_p)"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $(calc "$period / 50") $(calc "$start + 13 * $step")"
    echo "write code.raw"
    echo ".endc"
    echo ".end"
  } > code.sp
  simulate code.sp
  for k in $(seq 0 12); do
    code_phase[$k]=$("$meas" phase code.raw mux_clk_p mux_dat_p \
      --from "$(calc "$start + $k * $step + $code_settle_cycles * $period")" \
      --to "$(calc "$start + ($k + 1) * $step")" | value phase_deg)
    [ -n "${code_phase[$k]}" ] || fail "no data-lane phase at fine code $k"
  done
  echo "code_span_deg = $(calc "${code_phase[12]} - ${code_phase[0]}")"
}
declare -a code_phase=()

# Open core at the 600 MHz point
ring_deck() {
  deck_head "$1"
  echo ".include \"$work/safiq_core_open.spice\""
  drivers
  core_lines safiq_core_open "$chosen" "$lock_vctrl"
}

# Ring noise and node capacitance at the cycle's bias points
fit_ring_noise() {
  local i node
  {
    ring_deck "ring noise"
    for node in "${ring_nodes[@]}" vosc; do
      echo "vhold_$node $node 0 dc 0 $( [ "$node" = a0 ] && echo "ac 1" )"
    done
    echo "hsense sense 0 vhold_a0 1"
    echo ".control"
    echo "set num_threads=1"
    echo "set white = 0"
    echo "set low = 0"
    echo "set capacitance = 0"
    for i in $(seq 0 $(( bias_points - 1 ))); do
      for node in "${ring_nodes[@]}" vosc; do
        echo "alter vhold_$node dc = $(deck_value isf.sp "bias_${i}_$node")"
      done
      echo "noise v(sense) vhold_a0 dec 1 1e4 1e9"
      echo "setplot previous"
      echo "let sum = \$white + onoise_spectrum[4]^2"
      echo "set white = \"\$&sum\""
      echo "let sum = \$low + onoise_spectrum[1]^2"
      echo "set low = \"\$&sum\""
      echo "ac lin 1 1e8 1e8"
      echo "let sum = \$capacitance - imag(i(vhold_a0)) / (2 * pi * frequency)"
      echo "set capacitance = \"\$&sum\""
    done
    echo "echo \"ring_white = \$white\""
    echo "echo \"ring_low = \$low\""
    echo "echo \"ring_capacitance = \$capacitance\""
    echo ".endc"
    echo ".end"
  } > ring_noise.sp
  simulate ring_noise.sp
  ring_white=$(precise "$(deck_value ring_noise.sp ring_white) / $bias_points")
  # Flicker corner F of S (1 + F / f), from 100 kHz against the white part at 100 MHz
  ring_corner=$(precise "1e5 * ($(deck_value ring_noise.sp ring_low) / $bias_points / $ring_white - 1)")
  node_capacitance=$(deck_value ring_noise.sp ring_capacitance)
  qmax=$(precise "$node_capacitance / $bias_points * $ring_vosc")
  is_true "$ring_white > 0 && $qmax > 0" || fail "ring noise $ring_white A^2/Hz or swing charge $qmax C is not positive"
  echo "ring_noise_pa2_hz = $(calc "$ring_white * 1e24")"
  echo "ring_flicker_corner_mhz = $(calc "$ring_corner / 1e6")"
  echo "node_capacitance_ff = $(calc "$node_capacitance / $bias_points * 1e15")"
  echo "isf_qmax_fc = $(calc "$qmax * 1e15")"
}

# Kicks into a0, read against an ideal clock. The ring's frequency still creeps by about 0.1 % over
# the run, so the kicks alternate in sign and each shift comes from the second difference of the
# phase steps around it, which cancels a linear drift.
fit_isf() {
  local period spacing first stop edge k i node at from x sign saves=" v(a0) v(mark) v(clock)" phase=() advance=()
  period=$(calc "1 / $lock_hz")
  spacing=$(calc "($kick_cycles + 1 / $kicks) * $period")
  first=$(calc "$osc_settle + 4 * $period")
  stop=$(calc "$first + $kicks * $spacing")
  ring_step=$(calc "$period / 200")
  # Kick of a small share of the charge that the rings draw a node and cycle
  kick_charge=$(precise "$kick_share * $lock_current / (${#ring_nodes[@]} * $lock_hz)")
  edge=$("$meas" edges "lock_${chosen}_$lock_vctrl.raw" xcore.a0 --from "$(calc "$osc_settle + $period / 50")" \
    --to "$(calc "$osc_settle + 2 * $period")" | sed -n 's/^edge = //p' | head -n 1)
  [ -n "$edge" ] || fail "no a0 edge in the 600 MHz point's run"
  for node in "${ring_nodes[@]}" vosc; do saves+=" v($node)"; done
  open_core "$work/safiq_core_open.spice"
  {
    ring_deck "ring impulse sensitivity"
    # 5 ps edges and 10 ps flat, so the charge is the current times 15 ps
    local current wave=""
    current=$(calc "$kick_charge / 15e-12")
    for k in $(seq 0 $(( kicks - 1 ))); do
      at=$(calc "$first + $k * $spacing")
      sign=$(( k % 2 ? -1 : 1 ))
      wave+=" $at 0 $(calc "$at + 5e-12") $(calc "$sign * $current") $(calc "$at + 15e-12") $(calc "$sign * $current") $(calc "$at + 20e-12") 0"
    done
    echo "ikick 0 a0 pwl(0 0$wave)"
    echo "vmark mark 0 pulse(0 1 $(calc "$first + 10e-12") 1p 1p $(calc "$period / 4") $spacing)"
    echo "vclock clock 0 pulse(0 1 $(calc "$edge - $period * int($edge / $period) + $period / 2") 1p 1p $(calc "$period / 2") $period)"
    echo ".option method=trap klu noinit"
    quadrature_start "" 1.0
    echo ".save$saves"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $ring_step $stop"
    echo "write isf.raw"
    # Bias points, last cycle before the first kick
    for i in $(seq 0 $(( bias_points - 1 ))); do
      at=$(calc "$first - $period * (1.5 - $i / $bias_points)")
      for node in "${ring_nodes[@]}" vosc; do
        echo "meas tran bias_${i}_$node find v($node) at=$at"
        echo "echo \"bias_${i}_$node = \$&bias_${i}_$node\""
      done
    done
    echo ".endc"
    echo ".end"
  } > isf.sp
  simulate isf.sp
  ring_vosc=$("$meas" average isf.raw 'v(vosc)' --from "$(calc "$first - 2.5 * $period")" --to "$(calc "$first - 0.5 * $period")" | value average)
  [ -n "$ring_vosc" ] || fail "no vosc in isf.raw"

  # a0 against the clock before each kick
  for k in $(seq 0 "$kicks"); do
    from=$(calc "$first + $k * $spacing - 2.2 * $period")
    phase[$k]=$("$meas" phase isf.raw clock a0 --from "$from" --to "$(calc "$from + 2 * $period")" | value phase_deg)
    [ -n "${phase[$k]}" ] || fail "no a0 phase before kick $k"
    is_true "${phase[$k]} > 30 && ${phase[$k]} < 330" || fail "a0 sits ${phase[$k]} degrees from the clock, too near the wrap"
  done
  for k in $(seq 0 $(( kicks - 1 ))); do advance[$k]=$(calc "(${phase[$k]} - ${phase[$k + 1]}) * 3.14159265358979 / 180"); done

  # Shift of a positive kick at each inner point
  isf_points=()
  for k in $(seq 1 $(( kicks - 2 ))); do
    from=$(calc "$first + $k * $spacing - 1.5 * $period")
    x=$("$meas" phase isf.raw a0 mark --from "$from" --to "$(calc "$from + 2 * $period")" | value phase_deg)
    [ -n "$x" ] || fail "no cycle position for kick $k"
    sign=$(( k % 2 ? -1 : 1 ))
    isf_points+=("$(precise "$x / 360") $(precise "$sign * (2 * ${advance[$k]} - ${advance[$k - 1]} - ${advance[$k + 1]}) / 4")")
  done
  echo "isf_kick_fc = $(calc "$kick_charge * 1e15")"
}

# Pump, bias and regulator noise. The pump runs from a noiseless copy of the bias current, so the
# bias is counted once, in its own term.
fit_block_noise() {
  {
    deck_head "block noise"
    drivers
    pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=hi [icp]=icp [up]=hi [upb]=lo [dn]=lo [dnb]=hi [vctrl]=pump)
    instance xcp safiq_cp
    echo "iicp icp 0 dc 0"
    echo "vpump pump 0 dc $lock_vctrl ac 1"
    echo "hpump pump_sense 0 vpump 1"
    pin=([vdd]=vdd [vss]=0 [en]=hi [icp0]=lo [icp1]=lo [icp]=bias_out [idac]=idac)
    instance xbias safiq_bias
    echo "vidac vdd idac 0"
    echo "vbias bias_out vdd dc 0 ac 1"
    echo "hbias bias_sense 0 vbias 1"
    pin=([vdd]=vdd [vss]=0 [vctrl]=regulator_ctrl [vosc]=regulator_out)
    instance xldo safiq_ldo
    echo "vregulator_ctrl regulator_ctrl 0 dc $lock_vctrl ac 1"
    echo "gring regulator_out 0 regulator_out 0 $ring_conductance"
    echo "iring regulator_out 0 dc $(calc "$lock_current - $ring_conductance * $lock_vosc")"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "let level = -i(vbias)"
    echo "set level = \"\$&level\""
    echo "alter iicp dc = \$level"
    echo "op"
    echo "let ratio = i(vpump) / \$level"
    echo "set ratio = \"\$&ratio\""
    echo "let level = v(icp) - v(vdd)"
    echo "set level = \"\$&level\""
    echo "alter vbias dc = \$level"
    # Pump and bias at 1 MHz
    echo "noise v(pump_sense) vpump dec 1 1e4 1e7"
    echo "setplot previous"
    echo "let s = onoise_spectrum[2]^2"
    echo "echo \"pump_up = \$&s\""
    echo "noise v(bias_sense) vbias dec 1 1e4 1e7"
    echo "setplot previous"
    echo "let s = onoise_spectrum[2]^2 * (\$ratio)^2"
    echo "echo \"bias_referred = \$&s\""
    echo "noise v(regulator_out) vregulator_ctrl dec 1 1e4 1e7"
    echo "setplot previous"
    echo "let s = onoise_spectrum[3]^2"
    echo "echo \"vosc_white = \$&s\""
    echo "let s = onoise_spectrum[1]^2"
    echo "echo \"vosc_low = \$&s\""
    echo ".endc"
    echo ".end"
  } > block_noise.sp
  simulate block_noise.sp
  # The down sink carries the same current while the pulses are on. It is taken as noisy as the up
  # source, since the pump has no operating point with its down path alone switched in.
  noise_pump=$(precise "2 * $(deck_value block_noise.sp pump_up)")
  noise_bias=$(precise "$(deck_value block_noise.sp bias_referred)")
  noise_vosc=$(precise "$(deck_value block_noise.sp vosc_white)")
  # Flicker corner from 100 kHz against the white part at 10 MHz
  vosc_corner=$(precise "1e5 * ($(deck_value block_noise.sp vosc_low) / $noise_vosc - 1)")
  is_true "$noise_pump > 0 && $noise_bias > 0 && $noise_vosc > 0" ||
    fail "block noise is not positive: pump $noise_pump, bias $noise_bias, vosc $noise_vosc"
  echo "noise_pump_pa2_hz = $(calc "$noise_pump * 1e24")"
  echo "noise_bias_pa2_hz = $(calc "$noise_bias * 1e24")"
  echo "noise_vosc_nv2_hz = $(calc "$noise_vosc * 1e18")"
  echo "vosc_flicker_corner_khz = $(calc "$vosc_corner / 1e3")"
}

# Fit file
write_fit() {
  local band point k
  {
    echo "# SAFIQ block fits, $mode bench"
    echo "corner $corner"
    echo "vdd_v $vdd"
    echo "temp_c $temp"
    echo "ref_hz $ref_hz"
    for band in 0 1 2 3 4 5 6 7; do
      [ "$mode" = model ] || [ "$band" = "$chosen" ] || continue
      for point in "${!osc_f[@]}"; do
        if [ "${point%% *}" = "$band" ]; then echo "band $point ${osc_f[$point]}"; fi
      done | sort -g -k3
    done
    for k in 0 1 2 3; do echo "icp $k ${pump_up[$k]} ${pump_down[$k]}"; done
    echo "pump_offset_c $pump_offset"
    echo "pfd_reset_s $pfd_reset"
    echo "divider_delay_s $divider_delay"
    for k in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain ldo_rail_gain; do echo "$k ${filter[$k]}"; done
    echo "preset_v mid $preset_mid"
    echo "preset_v high $preset_high"
    echo "preset_v low $preset_low"
    echo "preset_tau_s $preset_tau"
    echo "window_v $window_low $window_high"
    if [ "${#code_phase[@]}" = 13 ]; then
      for k in $(seq 0 12); do echo "code_phase_deg $k ${code_phase[$k]}"; done
    fi
    if [ -n "${qmax:-}" ]; then
      echo "# noise lines, estimates from kicks and .noise"
      echo "isf_kick_c $kick_charge"
      echo "isf_qmax_c $qmax"
      printf 'isf_point %s\n' "${isf_points[@]}" | sort -g -k2
      echo "ring_noise_a2_hz $ring_white $ring_corner"
      echo "ring_nodes ${#ring_nodes[@]}"
      echo "noise_pump_a2_hz $noise_pump"
      echo "noise_vosc_v2_hz $noise_vosc $vosc_corner"
      echo "noise_bias_a2_hz $noise_bias"
    fi
    echo "end"
  } > "$fit"
}

# Fits in the order their inputs need
fit_presets
part_done presets
fit_oscillator
part_done oscillator
fit_filter
part_done filter
fit_pump
part_done pump
fit_delays
part_done delays
if [ "$mode" = model ]; then
  fit_code_phase
  part_done code
fi
if [ "$mode" = model ] && [ "$corner" = ss ]; then
  fit_isf
  part_done isf
  fit_ring_noise
  fit_block_noise
  part_done noise
fi
write_fit
