# Ring impulse sensitivity, ring noise and block noise

# Kicks, from a cold quadrature start that settles as the 600 MHz point does
isf_settle=8e-9
kicks=24
kick_cycles=5
kick_share=0.02

# Open core at the 600 MHz point
ring_deck() {
  open_core "$work/safiq_core_open.spice"
  deck_head "$1"
  echo ".include \"$work/safiq_core_open.spice\""
  drivers
  core_lines safiq_core_open "$2" "$3"
}

# Kicks into a0, read against an ideal clock. The ring's frequency still creeps by about 0.1 % over
# the run, so the kicks alternate in sign and each shift comes from the second difference of the
# phase steps around it, which cancels a linear drift. The ideal clock is timed from the 600 MHz
# point's run, which starts cold like this one.
fit_isf() {
  local out=$1 band=$2 volts=$3 hz=$4 current=$5 lock_raw=$6 lock_settle=$7
  local period spacing first stop edge k i node at from x sign kick_charge ring_step saves=" v(a0) v(mark) v(clock)"
  local phase=() advance=()
  period=$(calc "1 / $hz")
  spacing=$(calc "($kick_cycles + 1 / $kicks) * $period")
  first=$(calc "$isf_settle + 4 * $period")
  stop=$(calc "$first + $kicks * $spacing")
  ring_step=$(calc "$period / 200")
  # Kick of a small share of the charge that the rings draw a node and cycle
  kick_charge=$(precise "$kick_share * $current / (${#ring_nodes[@]} * $hz)")
  edge=$("$meas" edges "$lock_raw" xcore.a0 --from "$(calc "$lock_settle + $period / 50")" \
    --to "$(calc "$lock_settle + 2 * $period")" | sed -n 's/^edge = //p' | head -n 1)
  [ -n "$edge" ] || fail "no a0 edge in $lock_raw"
  for node in "${ring_nodes[@]}" vosc; do saves+=" v($node)"; done
  {
    ring_deck "ring impulse sensitivity" "$band" "$volts"
    # 5 ps edges and 10 ps flat, so the charge is the current times 15 ps
    local amplitude wave=""
    amplitude=$(calc "$kick_charge / 15e-12")
    for k in $(seq 0 $(( kicks - 1 ))); do
      at=$(calc "$first + $k * $spacing")
      sign=$(( k % 2 ? -1 : 1 ))
      wave+=" $at 0 $(calc "$at + 5e-12") $(calc "$sign * $amplitude") $(calc "$at + 15e-12") $(calc "$sign * $amplitude") $(calc "$at + 20e-12") 0"
    done
    echo "ikick 0 a0 pwl(0 0$wave)"
    echo "vmark mark 0 pulse(0 1 $(calc "$first + 10e-12") 1p 1p $(calc "$period / 4") $spacing)"
    echo "vclock clock 0 pulse(0 1 $(calc "$edge - $period * int($edge / $period) + $period / 2") 1p 1p $(calc "$period / 2") $period)"
    echo ".option method=trap klu noinit"
    ring_start "" 1.0 quadrature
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
  simulate isf.sp isf.raw
  local ring_vosc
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
  {
    echo "kick_charge = $kick_charge"
    echo "ring_vosc = $ring_vosc"
    for k in $(seq 1 $(( kicks - 2 ))); do
      from=$(calc "$first + $k * $spacing - 1.5 * $period")
      x=$("$meas" phase isf.raw a0 mark --from "$from" --to "$(calc "$from + 2 * $period")" | value phase_deg)
      [ -n "$x" ] || fail "no cycle position for kick $k"
      sign=$(( k % 2 ? -1 : 1 ))
      echo "isf_point = $(precise "$x / 360") $(precise "$sign * (2 * ${advance[$k]} - ${advance[$k - 1]} - ${advance[$k + 1]}) / 4")"
    done
    grep '^bias_' isf.log
  } > "$out"
  echo "isf_kick_fc = $(calc "$kick_charge * 1e15")"
}

# Ring noise and node capacitance at the cycle's bias points, from a file of bias_I_NODE lines
fit_ring_noise() {
  local out=$1 band=$2 volts=$3 bias=$4 ring_vosc=$5 i node
  local -A level=()
  for i in $(seq 0 $(( bias_points - 1 ))); do
    for node in "${ring_nodes[@]}" vosc; do level[$i,$node]=$(result "$bias" "bias_${i}_$node"); done
  done
  {
    ring_deck "ring noise" "$band" "$volts"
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
        echo "alter vhold_$node dc = ${level[$i,$node]}"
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
  local white corner capacitance qmax
  white=$(precise "$(deck_value ring_noise.sp ring_white) / $bias_points")
  # Flicker corner F of S (1 + F / f), from 100 kHz against the white part at 100 MHz
  corner=$(precise "1e5 * ($(deck_value ring_noise.sp ring_low) / $bias_points / $white - 1)")
  capacitance=$(precise "$(deck_value ring_noise.sp ring_capacitance) / $bias_points")
  qmax=$(precise "$capacitance * $ring_vosc")
  is_true "$white > 0 && $qmax > 0" || fail "ring noise $white A^2/Hz or swing charge $qmax C is not positive"
  {
    echo "ring_white = $white"
    echo "ring_corner = $corner"
    echo "qmax = $qmax"
  } > "$out"
  echo "ring_noise_pa2_hz = $(calc "$white * 1e24")"
  echo "ring_flicker_corner_mhz = $(calc "$corner / 1e6")"
  echo "node_capacitance_ff = $(calc "$capacitance * 1e15")"
  echo "isf_qmax_fc = $(calc "$qmax * 1e15")"
}

# Pump, bias and regulator noise. The pump runs from a noiseless copy of the bias current, so the
# bias is counted once, in its own term. The regulator carries the rings' load at the 600 MHz point
# as noiseless elements, because the rings' own noise is a term of its own.
fit_block_noise() {
  local out=$1 volts=$2 load_current=$3 load_vosc=$4 load_conductance=$5
  {
    deck_head "block noise"
    drivers
    pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=hi [icp]=icp [up]=hi [upb]=lo [dn]=lo [dnb]=hi [vctrl]=pump)
    instance xcp safiq_cp
    echo "iicp icp 0 dc 0"
    echo "vpump pump 0 dc $volts ac 1"
    echo "hpump pump_sense 0 vpump 1"
    pin=([vdd]=vdd [vss]=0 [en]=hi [icp0]=lo [icp1]=lo [icp]=bias_out [idac]=idac)
    instance xbias safiq_bias
    echo "vidac vdd idac 0"
    echo "vbias bias_out vdd dc 0 ac 1"
    echo "hbias bias_sense 0 vbias 1"
    pin=([vdd]=vdd [vss]=0 [vctrl]=regulator_ctrl [vosc]=regulator_out)
    instance xldo safiq_ldo
    echo "vregulator_ctrl regulator_ctrl 0 dc $volts ac 1"
    echo "gring regulator_out 0 regulator_out 0 $load_conductance"
    echo "iring regulator_out 0 dc $(precise "$load_current - $load_conductance * $load_vosc")"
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
  local pump bias vosc corner
  # The down sink carries the same current while the pulses are on. It is taken as noisy as the up
  # source, since the pump has no operating point with its down path alone switched in.
  pump=$(precise "2 * $(deck_value block_noise.sp pump_up)")
  bias=$(precise "$(deck_value block_noise.sp bias_referred)")
  vosc=$(precise "$(deck_value block_noise.sp vosc_white)")
  # Flicker corner from 100 kHz against the white part at 10 MHz
  corner=$(precise "1e5 * ($(deck_value block_noise.sp vosc_low) / $vosc - 1)")
  is_true "$pump > 0 && $bias > 0 && $vosc > 0" || fail "block noise is not positive: pump $pump, bias $bias, vosc $vosc"
  {
    echo "noise_pump = $pump"
    echo "noise_bias = $bias"
    echo "noise_vosc = $vosc"
    echo "vosc_corner = $corner"
  } > "$out"
  echo "noise_pump_pa2_hz = $(calc "$pump * 1e24")"
  echo "noise_bias_pa2_hz = $(calc "$bias * 1e24")"
  echo "noise_vosc_nv2_hz = $(calc "$vosc * 1e18")"
  echo "vosc_flicker_corner_khz = $(calc "$corner / 1e3")"
}
