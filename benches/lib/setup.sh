# Paths, figures and small helpers of every command bench, sourced from the project's root with
# $bench set to the bench's name

root=$(pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
temp=${SIGNOFF_TEMP:?}
meas=$root/meas/build/safiq_meas
top=$root/spice/safiq_top.spice
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Reference clock
ref_hz=50e6
ref_period=20e-9

fail() { echo "${bench:?}: $*" >&2; exit 1; }

[ -x "$meas" ] || fail "$meas is missing; run make first"
[ -r "$top" ] || fail "$top is missing"
[ -r "$cells" ] || fail "$cells is missing"

# Last "name = value" on stdin
value() { sed -n "s/^$1 = //p" | tail -n 1; }

awk_functions='function abs(x) { return x < 0 ? -x : x }
  function max(a, b) { return a > b ? a : b }
  function min(a, b) { return a < b ? a : b }'

calc() { awk "$awk_functions BEGIN { printf \"%.6g\", ($1) }"; }

# Nine digits, for values that go back into a deck or a fit file
precise() { awk "$awk_functions BEGIN { printf \"%.9g\", ($1) }"; }

is_true() { awk "$awk_functions BEGIN { exit !($1) }"; }

# CPU seconds of this shell and its finished children
cpu_seconds() { awk -v tick="$(getconf CLK_TCK)" '{ printf "%.2f", ($14 + $15 + $16 + $17) / tick }' /proc/$$/stat; }
cpu_since() { calc "$(cpu_seconds) - $1"; }
