#!/usr/bin/env bash
# Rings bench: the four rings alone from the symmetric start, each node against its 30-degree grid place
set -euo pipefail

bench=rings
source benches/lib/bench.sh
cd "$work"

start_cpu=$(cpu_seconds)
stop_ns=60
from_ns=40
supplies=(0.85 1.0 1.2)

# The locked row takes 1.0 and 1.2 V, and 0.85 V, below the band search's lowest vosc, is a row of
# its own
locked=(1.0 1.2)

# The DAC and the bias are not part of the drawn block, so they come from their schematics
{
  deck_head "rings alone"
  echo ".include \"$root/spice/safiq_bias.spice\""
  echo ".include \"$root/spice/safiq_dac.spice\""
  echo "vosc vosc 0 ${supplies[0]}"
  drivers

  # bias on, middle fine code (six units late)
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  echo "vicp vdd icp 0"
  echo "xdac vdd vosc 0 idac hi hi hi hi hi hi lo lo lo lo lo lo vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_dac"
  echo "xrings vosc 0 a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_rings"

  # symmetric start, high level 1 V at every supply
  ring_start "" 1 symmetric
  echo ".option method=trap klu"
  echo ".save $(printf 'v(%s) ' "${ring_nodes[@]}")"
  echo ".control"
  echo "set num_threads=1"
  for volts in "${supplies[@]}"; do
    echo "alter vosc dc = $volts"
    echo "tran 8p ${stop_ns}n"
    echo "write rings_$volts.raw"
    echo "reset"
  done
  echo ".endc"
  echo ".end"
} > rings.sp

simulate rings.sp $(printf 'rings_%s.raw ' "${supplies[@]}")

# Worst node error at each supply, wrapped to +/-180 degrees
worst=0
for volts in "${supplies[@]}"; do
  threshold=$(calc "$volts / 2")
  label=${volts/./v}
  locked_supply=0
  [[ " ${locked[*]} " == *" $volts "* ]] && locked_supply=1
  frequency=$("$meas" freq "rings_$volts.raw" a0 --from ${from_ns}e-9 --to ${stop_ns}e-9 --threshold "$threshold" | value freq_hz) || true

  # Rings stopped below the locked supplies leave their own row without a figure, which fails it,
  # and the locked row is still read
  if [ -z "$frequency" ]; then
    (( locked_supply )) && fail "no frequency at vosc = $volts V"
    echo "stopped_${label} = 1"
    continue
  fi
  echo "f_${label}_mhz = $(calc "$frequency / 1e6")"

  local_worst=0
  for node in "${ring_nodes[@]}"; do
    [ "$node" = a0 ] && continue
    phase=$("$meas" phase "rings_$volts.raw" a0 "$node" --from ${from_ns}e-9 --to ${stop_ns}e-9 --threshold "$threshold" | value phase_deg)
    [ -n "$phase" ] || fail "no phase for $node at vosc = $volts V"
    error=$(place_error "$phase" "${grid_place[$node]}")
    echo "${node}_${label}_deg = $phase"
    local_worst=$(calc "max($error, $local_worst)")
  done
  echo "phase_error_${label}_deg = $local_worst"
  (( locked_supply )) && worst=$(calc "max($local_worst, $worst)")
done
echo "phase_error_deg = $worst"
echo "rings_cpu_s = $(cpu_since "$start_cpu")"
