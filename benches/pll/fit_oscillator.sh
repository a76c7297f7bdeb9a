# Oscillator points, band choice and phase per code

# The first point's period estimate comes from osc_top_hz, above every corner's fastest point, so
# that its step holds 50 a cycle. A read lasts osc_read_cycles estimated periods and at least
# osc_read_min, which holds three periods of band 0 at the window's top at ss.
osc_top_hz=1.6e9
osc_read_min=6e-9
osc_read_cycles=5

# Settling from a cold quadrature start, and from the last state of a point of the same deck at
# the same vctrl. A warm start only needs vosc and the band bank to follow a band change.
osc_settle=8e-9
osc_settle_warm=2e-9

# Nets that a warm start leaves to their sources and drivers, since they differ from band to band
osc_driven='vdd|io|high_in|low_in|hi|lo|vctrl|band[012]|band[012]_in'

# One oscillator point in its own run. The estimate is a period in seconds that sets the step, so
# it must not exceed the point's own period. The start is "cold" or the name of an earlier point at
# the same vctrl, whose last state the run carries on from. With bias set, the run also reads every ring node and
# vosc at bias_points instants of its last cycle. The point's figures go to NAME.out.
oscillator_point() {
  local name=$1 band=$2 volts=$3 estimate=$4 start=$5 bias=${6:-} settle bit step read stop node i
  local pass saves
  pass=$(pass_current xcore.xldo)
  saves="v(xcore.a0) v(xcore.vosc) $pass"
  if [ "$start" = cold ]; then settle=$osc_settle; else settle=$osc_settle_warm; fi
  step=$(precise "$estimate / 50")
  read=$(precise "$osc_read_cycles * $estimate")
  if is_true "$read < $osc_read_min"; then read=$osc_read_min; fi
  stop=$(precise "$settle + $read")
  if [ -n "$bias" ]; then for node in "${ring_nodes[@]}"; do saves+=" v(xcore.$node)"; done; fi
  {
    deck_head "oscillator point"
    drivers
    for bit in 0 1 2; do driven_pin "band$bit" $(( band >> bit & 1 )); done
    core_lines safiq_core 0 "$volts" band0=band0 band1=band1 band2=band2
    echo ".option method=trap klu noinit"
    if [ "$start" = cold ]; then
      ring_start xcore. 1.0 quadrature
    else
      [ -s "$start.ic" ] || fail "no node voltages in $work/$start.ic"
      grep '^\.ic' "$start.ic" | grep -vE "^\.ic v\(($osc_driven)\) ?="
    fi
    echo ".save $saves"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $step $stop $settle $step"
    echo "write $name.raw"
    echo "wrnodev $name.ic"
    if [ -n "$bias" ]; then
      echo "meas tran middle avg v(xcore.vosc)"
      echo "let half = middle / 2"
      echo "meas tran last_rise when v(xcore.a0)=\$&half rise=last"
      echo "meas tran cycle trig v(xcore.a0) val=\$&half rise=1 targ v(xcore.a0) val=\$&half rise=2"
      for i in $(seq 0 $(( bias_points - 1 ))); do
        echo "let at = last_rise - cycle * (1 - $i / $bias_points)"
        for node in "${ring_nodes[@]}" vosc; do
          echo "meas tran bias_${i}_$node find v(xcore.$node) at=\$&at"
        done
      done
    fi
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  simulate "$name.sp" "$name.raw" "$name.ic"

  # The saved run starts at the first step past the settling time, and its end is printed to six digits
  local window=(--from "$(calc "$settle + $step")" --to "$(calc "$stop - $step")") hz vosc current
  hz=$("$meas" freq "$name.raw" xcore.a0 "${window[@]}" | value freq_hz)
  vosc=$("$meas" average "$name.raw" 'v(xcore.vosc)' "${window[@]}" | value average)
  current=$("$meas" average "$name.raw" "i($pass)" "${window[@]}" | value average)
  [ -n "$hz" ] && [ -n "$vosc" ] && [ -n "$current" ] || fail "no reading from $name.raw"
  is_true "$hz * $step <= 1 / 49.5" ||
    fail "band $band at $volts V runs at $hz Hz, faster than its estimate, so under 50 steps a cycle"
  {
    echo "band = $band"
    echo "vctrl = $volts"
    echo "hz = $hz"
    echo "period = $(precise "1 / $hz")"
    echo "vosc = $vosc"
    echo "current = $current"
    echo "settle = $settle"
    if [ -n "$bias" ]; then sed -n 's/^\(bias_[0-9]*_[a-z0-9]*\) *= *\([^ ]*\).*/\1 = \2/p' "$name.log"; fi
  } > "$name.out"
  if [ -n "$bias" ]; then
    (( $(grep -c '^bias_' "$name.out") == bias_points * (${#ring_nodes[@]} + 1) )) || fail "missing bias points in $work/$name.log"
  fi
}

# Point as a "band vctrl hz" line of the fit file
point_line() {
  local band volts hz
  band=$(result "$1.out" band)
  volts=$(result "$1.out" vctrl)
  hz=$(result "$1.out" hz)
  echo "point = $band $volts $hz"
}

# vctrl where the line through two "vctrl hz" points reaches a frequency
vctrl_on_line() {
  awk -v f="$3" -v line="$1 $2" 'BEGIN {
    split(line, p, " ")
    printf "%.9g\n", p[1] + (p[3] - p[1]) * (f - p[2]) / (p[4] - p[2]) }'
}

# Model: every band at both window ends, which the band search and the lock time read. Loop: the
# band that the logic's search keeps, then its ends. Both: the 600 MHz point of the chosen band.
# Bands slow down from 0 to 7 and as vctrl falls, so most estimates come from a faster point. The
# others lean on the tuning curves, with wide margins. A band tunes by 1.8 x or more over its
# window, and its top runs about 1.2 x and its bottom about 0.6 x its middle frequency.
fit_oscillator() {
  local out=$1 mode=$2 preset_mid=$3 window_low=$4 window_high=$5 band best low high lock_vctrl
  if [ "$mode" = model ]; then
    # The low chain takes only its first estimate from the high chain's band 0, so once that point
    # has run the two chains run side by side
    oscillator_point high_0 0 "$window_high" "$(precise "1 / $osc_top_hz")" cold
    local fastest high_job
    fastest=$(result high_0.out period)
    band_chain_on high "$window_high" &
    high_job=$!
    band_chain low "$window_low" "$(precise "1.6 * $fastest")"
    wait "$high_job" || fail "the oscillator points at the window's top failed, see the logs in $work"
    local error best_error=1e99 hz
    for band in 0 1 2 3 4 5 6 7; do
      low=$(result "low_$band.out" hz) high=$(result "high_$band.out" hz)
      is_true "$high > $low" || fail "band $band does not rise over the window"
      hz=$(calc "$low + ($high - $low) * ($preset_mid - $window_low) / ($window_high - $window_low)")
      echo "band${band}_middle_mhz = $(calc "$hz / 1e6")"
      error=$(calc "abs($hz - $target_hz)")
      if is_true "$error < $best_error"; then best=$band best_error=$error; fi
    done
  else
    band_search search "$preset_mid"
    best=$(result search.out band_chosen)
    local middle
    middle=$(result "search_$best.out" period)
    oscillator_point "high_$best" "$best" "$window_high" "$(precise "$middle / 1.5")" cold
    oscillator_point "low_$best" "$best" "$window_low" "$(precise "$middle * 1.3")" cold
  fi
  : > "$out"
  for band in 0 1 2 3 4 5 6 7; do
    [ "$mode" = model ] || [ "$band" = "$best" ] || continue
    point_line "high_$band" >> "$out"
    point_line "low_$band" >> "$out"
  done
  # The loop reads its pump code from the chosen band's curve at the middle and high taps
  [ "$mode" = model ] || point_line "search_$best" >> "$out"

  # 600 MHz point, from a cold start, because the ISF fit times its own cold start from it
  low=$(result "low_$best.out" hz) high=$(result "high_$best.out" hz)
  is_true "$low < $target_hz && $target_hz < $high" ||
    fail "band $best spans $low to $high Hz over the window, so 600 MHz is out of its reach"
  lock_vctrl=$(vctrl_on_line "$window_low $low" "$window_high $high" "$target_hz")
  # The curve bends, so the estimate allows the point to run up to 25 % fast
  oscillator_point lock "$best" "$lock_vctrl" "$(precise "1 / (1.25 * $target_hz)")" cold bias
  point_line lock >> "$out"

  # Rings' load on vosc at the 600 MHz point: their mean current there, and its slope against vosc
  # from the parabola through the band's three points
  local lock_hz lock_current lock_vosc conductance
  lock_hz=$(result lock.out hz)
  lock_current=$(result lock.out current)
  lock_vosc=$(result lock.out vosc)
  conductance=$(load_slope "low_$best" lock "high_$best")
  is_true "$conductance > 0" || fail "the rings' current falls with vosc at the 600 MHz point, $conductance S"
  {
    echo "band_chosen = $best"
    echo "lock_vctrl = $lock_vctrl"
    echo "lock_hz = $lock_hz"
    echo "lock_vosc = $lock_vosc"
    echo "lock_current = $lock_current"
    echo "lock_conductance = $conductance"
    echo "lock_settle = $(result lock.out settle)"
    grep '^bias_' lock.out
  } >> "$out"
  echo "band_chosen = $best"
  echo "lock_vctrl_v = $lock_vctrl"
  echo "lock_mhz = $(calc "$lock_hz / 1e6")"
  echo "kvco_low_mhz_per_v = $(calc "($lock_hz - $low) / ($lock_vctrl - $window_low) / 1e6")"
  echo "kvco_high_mhz_per_v = $(calc "($high - $lock_hz) / ($window_high - $lock_vctrl) / 1e6")"
  echo "ring_current_ma = $(calc "$lock_current * 1e3")"
  echo "ring_load_ms = $(calc "$conductance * 1e3")"
}

# Slope of the rings' current against vosc at the middle one of three points, on the parabola
# through all three
load_slope() {
  local first_vosc first_current vosc current last_vosc last_current
  first_vosc=$(result "$1.out" vosc) first_current=$(result "$1.out" current)
  vosc=$(result "$2.out" vosc) current=$(result "$2.out" current)
  last_vosc=$(result "$3.out" vosc) last_current=$(result "$3.out" current)
  awk -v x1="$first_vosc" -v y1="$first_current" -v x2="$vosc" -v y2="$current" -v x3="$last_vosc" -v y3="$last_current" 'BEGIN {
    low = (y2 - y1) / (x2 - x1)
    high = (y3 - y2) / (x3 - x2)
    printf "%.9g\n", low + (high - low) * (x2 - x1) / (x3 - x1) }'
}

# Every band at one vctrl. Band 0 starts cold, and every other band carries on from band 0's last
# state, in which all three bank capacitors float. A band's own capacitors are grounded at once,
# whereas a floating bottom plate would take many nanoseconds to pump down to its level again.
band_chain() {
  oscillator_point "${1}_0" 0 "$2" "$3" cold
  band_chain_on "$1" "$2"
}

# Bands 1 to 7 of a chain whose band 0 has run
band_chain_on() {
  local name=$1 volts=$2 estimate band
  for band in 1 2 3 4 5 6 7; do
    estimate=$(result "${name}_$(( band - 1 )).out" period)
    oscillator_point "${name}_$band" "$band" "$volts" "$estimate" "${name}_0"
  done
}

# The logic's band search at the middle tap: three trials of successive approximation, band 0 when
# every trial ran slow, and the nearer of the two bands around 600 MHz. Every trial after the
# first carries on from it.
band_search() {
  local name=$1 volts=$2 band=4 bit fast=-1 slow=-1 hz start=cold estimate
  for bit in 2 1 0 neighbour; do
    if [ "$bit" = neighbour ]; then
      (( fast < 0 )) || break
      band=0
    fi
    estimate=$(search_estimate "$name" "$band")
    oscillator_point "${name}_$band" "$band" "$volts" "$estimate" "$start"
    [ "$start" != cold ] || start=${name}_$band
    hz=$(result "${name}_$band.out" hz)
    echo "band${band}_middle_mhz = $(calc "$hz / 1e6")"
    if is_true "$hz >= $target_hz"; then fast=$band; else slow=$band; fi
    if [[ $bit =~ ^[12]$ ]]; then
      if (( fast == band )); then band=$(( band | 1 << (bit - 1) )); else band=$(( (band & ~(1 << bit)) | 1 << (bit - 1) )); fi
    fi
  done
  if (( slow < 0 )) || is_true "abs($(result "${name}_$fast.out" hz) - $target_hz) <= abs($(result "${name}_$slow.out" hz) - $target_hz)"; then
    echo "band_chosen = $fast" > "$name.out"
  else
    echo "band_chosen = $slow" > "$name.out"
  fi
}

# Longest safe period estimate for a band from the bands searched so far. A faster band's period
# is safe as it stands, and a slower band's is taken down by 1.2 a band, because neighbouring
# bands at the middle tap are at most 1.15 x apart by the bank's design.
search_estimate() {
  local name=$1 band=$2 other period estimate
  estimate=$(precise "1 / $osc_top_hz")
  for other in 0 1 2 3 4 5 6 7; do
    [ -s "${name}_$other.out" ] || continue
    period=$(result "${name}_$other.out" period)
    if (( other > band )); then period=$(precise "$period / 1.2 ^ ($other - $band)"); fi
    if (( other != band )) && is_true "$period > $estimate"; then estimate=$period; fi
  done
  echo "$estimate"
}
