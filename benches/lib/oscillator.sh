# Oscillator points of the osc and bands benches: the core at mid fine code on a control deck that
# runs one point after another, each from its period estimate

# Middle preset, and run lengths in ring cycles: 55 steps a cycle on the estimated period so that
# at least 50 remain, and a point from the quadrature start settles for settle_quadrature cycles
mid_v=$(calc "0.78 * $vdd")
settle_quadrature=5
window=6
steps=55
drift_limit=2

# One run of the control deck, its length in cycles of the period estimate held in $estimate.
# The transient is set up to four times the settling but pauses at the end of its first window,
# so that a run which has not settled can go on in place.
run() {
  local name=$1 band=$2 volts=$3 settle=$4 longest=$5 bit
  for bit in 0 1 2; do
    echo "alter vband${bit}_in dc = $(drive_level $(( band >> bit & 1 )))"
  done
  echo "alter vctrl dc = $volts"
  echo "let step = \$estimate / $steps"
  echo "let from = $settle * \$estimate"
  echo "let stop = ($settle + $window) * \$estimate"
  echo "let last = ($longest + $window) * \$estimate"
  echo "set from = \"\$&from\""
  echo "set stop = \"\$&stop\""
  echo "delete all"
  echo "stop when time > \$stop"
  echo "tran \$&step \$&last \$&from \$&step"
  analyse "$name"
}

# The paused run goes on to a longer settling, with its step and start unchanged
extend() {
  local name=$1 settle=$2
  echo "let from = $settle * \$estimate"
  echo "let stop = ($settle + $window) * \$estimate"
  echo "set from = \"\$&from\""
  echo "set stop = \"\$&stop\""
  echo "delete all"
  echo "stop when time > \$stop"
  echo "resume"
  analyse "$name"
}

# Period of the saved a0, kept for the estimates that follow, and the drift of a0 to b0 between
# the halves of the window, from interpolated crossings. A run that went on still holds its
# earlier cycles, so everything is masked to the window.
analyse() {
  local name=$1
  echo "write $name.raw"
  echo "echo \"timing $name \$&step \$from \$stop\""
  cat <<EOF
let xa = v(xcore.a0)
let xb = v(xcore.b0)
let n = length(xa)
let inside = time ge \$from
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let a0 = xa[0,n-2]
let a1 = xa[1,n-1]
let b0 = xb[0,n-2]
let b1 = xb[1,n-1]
let pair_inside = inside[0,n-2]
let half = (vecmax(xa * inside) + vecmin(xa * inside + (1 - inside) * vecmax(xa))) / 2
let rise_a = (((a1 gt half) - (a0 gt half)) gt 0.5) * pair_inside
let cross_a = t0 + (half - a0) * (t1 - t0) / (a1 - a0 + 1 - rise_a)
let half = (vecmax(xb * inside) + vecmin(xb * inside + (1 - inside) * vecmax(xb))) / 2
let rise_b = (((b1 gt half) - (b0 gt half)) gt 0.5) * pair_inside
let cross_b = t0 + (half - b0) * (t1 - t0) / (b1 - b0 + 1 - rise_b)
let count = mean(rise_a) * (n - 1)
let period = 3 * (\$stop - \$from) / $window
if count > 2
  let period = (vecmax(rise_a * cross_a) - vecmin(rise_a * cross_a + (1 - rise_a))) / (count - 1)
end
set period_$name = "\$&period"
let middle = (\$from + \$stop) / 2
let edge = rise_a * (t1 lt middle)
let a_early = vecmin(edge * cross_a + (1 - edge))
let edge = rise_b * (cross_b gt a_early)
let b_early = vecmin(edge * cross_b + (1 - edge))
let edge = rise_a * (t1 ge middle)
let a_late = vecmin(edge * cross_a + (1 - edge))
let edge = rise_b * (cross_b gt a_late)
let b_late = vecmin(edge * cross_b + (1 - edge))
let drift = abs((b_late - a_late) - (b_early - a_early)) / period * 360
let drift = drift - (drift gt 180) * (2 * drift - 360)
EOF
}

# Run of a point from its period estimate, retried up to twice. A period outside the margins of the
# estimate starts the run again from the measured period with the same settling. A run that only
# drifts goes on in place to twice its settling, which is the same run as a new one that long.
point() {
  local name=$1 band=$2 volts=$3 estimate=$4 settle=$5 retry
  echo "let value = $estimate"
  echo "set estimate = \"\$&value\""
  echo "set settle = $settle"
  run "$name" "$band" "$volts" '$settle' "$((4 * settle))"
  for retry in 1 2; do
    echo "let miss = (period lt 0.92 * \$estimate) | (period gt 1.18 * \$estimate)"
    echo "if miss"
    echo "set estimate = \"\$&period\""
    run "$name" "$band" "$volts" '$settle' "$((4 * settle))"
    echo "else"
    echo "if drift gt $drift_limit"
    echo "let longer = 2 * \$settle"
    echo "set settle = \"\$&longer\""
    extend "$name" '$settle'
    echo "end"
    echo "end"
  done
}

# The mux outputs' path as in the top, into 25 fF pins. Restorers left open switch in a few
# picoseconds, and then Newton needs about twice the iterations at ff, so they drive their buffers
# and the divide-by-2 clock pins.
output_loads() {
  local lane
  output_path
  for lane in clk_p clk_n dat_p dat_n; do echo "cpin_$lane $lane 0 25f"; done
}

# Middles of every band at the middle preset, after a probe, each band estimated a step slower
# than the one before: NAME_PREFIX SETTLE
middle_points() {
  local prefix=$1 settle=$2 previous=probe band estimate
  probe probe
  for band in 0 1 2 3 4 5 6 7; do
    estimate="1.1 * \$period_$previous"
    [ "$band" = 0 ] && estimate="\$period_probe"
    point "${prefix}_$band" "$band" "$mid_v" "$estimate" "$settle"
    previous=${prefix}_$band
  done
}

# Core at mid fine code (t0 to t5 high), data muxes on tap 0, the output path as the load
deck_start() {
  local title=$1 start=$2
  deck_head "$title"
  echo ".param quadrature_start=$start"
  drivers
  for bit in 0 1 2; do driven_pin "band$bit" 0; done
  echo "vctrl vctrl 0 $mid_v"
  echo "vicp vdd icp 0"
  echo "xbias vdd 0 hi lo lo icp idac safiq_bias"
  echo "xcore vdd 0 vctrl idac band0 band1 band2 hi hi hi hi hi hi lo lo lo lo lo lo"
  echo "+ hi lo lo lo lo lo hi lo lo lo lo lo mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core"
  output_loads
  ring_start xcore. 1 quadrature_start
  # The plain Newton attempt never converges from the ring start, so the operating point goes
  # straight to gmin stepping and skips its hundred wasted iterations.
  echo ".option method=trap klu noinit noopiter"
  echo ".save $(printf 'v(xcore.%s) ' "${ring_nodes[@]}")"
  echo ".control"
  echo "set num_threads=1"
}

# Band 0 for the time scale only, a few nanoseconds at a fixed step. The first cycles run short
# while the rings leave their start, so the estimate is the last full period.
probe() {
  echo "let value = 1n"
  echo "set estimate = \"\$&value\""
  run "$1" 0 "$mid_v" 1 1 | sed 's/^let step = .*/let step = 20p/'
  echo "if count > 2"
  echo "let rises = rise_a * cross_a"
  echo "let latest = vecmax(rises)"
  echo "let period = latest - vecmax(rises * (rises lt latest))"
  echo "set period_$1 = \"\$&period\""
  echo "end"
}

# Step, window start and stop of every run in a deck's log
declare -A step_of from_of stop_of
number='^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$'
read_timing() {
  local name step from stop
  while read -r _ name step from stop; do
    [[ $step =~ $number && $from =~ $number && $stop =~ $number ]] || fail "unreadable timing line for $name in $1"
    step_of[$name]=$step from_of[$name]=$from stop_of[$name]=$stop
  done < <(grep -h '^timing ' "$1")
}
