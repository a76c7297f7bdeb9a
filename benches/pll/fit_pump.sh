# Pump currents, detector and divider delays

# fb against ref in each reference cycle
pump_offset_s=500e-12
pump_first_edge=15e-9
pump_offsets=(0 0 0 "$pump_offset_s" "-$pump_offset_s")

# Pump currents and offset charge into a filter held at the middle tap, at the pump deck's
# tolerance. Each code has a run of its own, since paths in parallel multiply the time points.
fit_pump() {
  local out=$1 code cycle edge wave="" start
  for cycle in "${!pump_offsets[@]}"; do
    edge=$(calc "$pump_first_edge + $cycle * $ref_period + ${pump_offsets[$cycle]}")
    wave+=" $edge 0 $(calc "$edge + 100e-12") {vdd} $(calc "$edge + $ref_period / 2") {vdd} $(calc "$edge + $ref_period / 2 + 100e-12") 0"
  done
  # Both inputs start high, which gives the detector's latches a single operating point
  start=$(calc "$pump_first_edge - $ref_period / 2")
  : > "$out"
  for code in 0 1 2 3; do
    {
      deck_head "pump currents, code $code"
      drivers
      echo "vref_source ref_source 0 pulse({vdd} 0 $start 100p 100p 9.9n 20n)"
      echo "vfb_source fb_source 0 pwl(0 {vdd} $start {vdd} $(calc "$start + 100e-12") 0$wave)"
      clock_path ref_source ref
      clock_path fb_source fb
      pin=([vdd]=vdd [vss]=0 [ref]=ref [fb]=fb [up]=up [upb]=upb [dn]=dn [dnb]=dnb)
      instance xpfd safiq_pfd
      loop_blocks "" preset=hi \
        icp0=$( (( code & 1 )) && echo hi || echo lo ) icp1=$( (( code >> 1 & 1 )) && echo hi || echo lo )
      echo ".option method=trap klu noinit reltol=1e-5 abstol=1e-13"
      echo ".save i(vsense)"
      echo ".control"
      echo "set num_threads=1"
      echo "tran 100p $(calc "$pump_first_edge + (${#pump_offsets[@]} - 0.5) * $ref_period")"
      echo "write pump_$code.raw"
      echo ".endc"
      echo ".end"
    } > "pump_$code.sp"
    simulate "pump_$code.sp" "pump_$code.raw"
    pump_code "$code" "$out"
  done
  echo "pump_offset_fc = $(calc "$(result "$out" pump_offset_c) * 1e15")"
}

# Charge of a code's cycles, window centred on each edge, as up and down currents
pump_code() {
  local code=$1 out=$2 cycle from current charge=() up down
  for cycle in 2 3 4; do
    from=$(calc "$pump_first_edge + ($cycle - 0.5) * $ref_period")
    current=$("$meas" average "pump_$code.raw" "i(vsense)" --from "$from" --to "$(calc "$from + $ref_period")" | value average)
    [ -n "$current" ] || fail "no pump current for code $code"
    charge[$cycle]=$(precise "$current * $ref_period")
  done
  up=$(precise "(${charge[3]} - ${charge[2]}) / $pump_offset_s")
  down=$(precise "(${charge[2]} - ${charge[4]}) / $pump_offset_s")
  is_true "$up > 0 && $down > 0" || fail "pump code $code gives up $up A and down $down A"
  echo "icp_$code = $up $down" >> "$out"
  if [ "$code" = 0 ]; then echo "pump_offset_c = ${charge[2]}" >> "$out"; fi
  echo "icp${code}_up_ua = $(calc "$up * 1e6")"
  echo "icp${code}_down_ua = $(calc "$down * 1e6")"
}

# Detector and divider delays
fit_delays() {
  local out=$1 period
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
  simulate delays.sp delays.raw

  local from=$ref_period to
  to=$(calc "5 * $ref_period")
  local clock_hz half_hz fb_hz first second divider_delay
  clock_hz=$("$meas" freq delays.raw clock --from "$from" --to "$to" | value freq_hz)
  half_hz=$("$meas" freq delays.raw div2_q --from "$from" --to "$to" | value freq_hz)
  fb_hz=$("$meas" freq delays.raw fb --from "$from" --to "$to" | value freq_hz)
  [ -n "$clock_hz" ] && [ -n "$half_hz" ] && [ -n "$fb_hz" ] || fail "no divider frequencies from delays.raw"
  is_true "($fb_hz * 12 - $clock_hz)^2 < (1e-3 * $clock_hz)^2" ||
    fail "the divider gives $fb_hz Hz from $clock_hz Hz, not a twelfth"

  # Clock to div2, then div2 to fb, because each part must stay inside its own clock period
  first=$("$meas" phase delays.raw clock div2_q --from "$from" --to "$to" | value phase_deg)
  second=$("$meas" phase delays.raw div2_q fb --from "$from" --to "$to" | value phase_deg)
  [ -n "$first" ] && [ -n "$second" ] || fail "no divider phase"
  divider_delay=$(precise "$first / 360 / $clock_hz + $second / 360 / $half_hz")

  local hz duty up_width down_width reset
  read -r hz duty < <("$meas" freq delays.raw up --from "$from" --to "$to" | awk '{ printf "%s ", $3 } END { print "" }')
  up_width=$(calc "$duty / 100 / $hz")
  read -r hz duty < <("$meas" freq delays.raw dn --from "$from" --to "$to" | awk '{ printf "%s ", $3 } END { print "" }')
  down_width=$(calc "$duty / 100 / $hz")
  # The later input's pulse is the reset delay alone, whatever the phase error
  reset=$(precise "$up_width < $down_width ? $up_width : $down_width")
  is_true "$reset > 0 && $reset < 0.25 * $ref_period" || fail "detector pulse width $reset s is not a reset pulse"
  {
    echo "pfd_reset_s = $reset"
    echo "divider_delay_s = $divider_delay"
  } > "$out"
  echo "pfd_reset_ps = $(calc "$reset * 1e12")"
  echo "divider_delay_ps = $(calc "$divider_delay * 1e12")"
}
