# Shared set-up of the oscillator, core and rings benches, sourced from the project's root once
# bench holds the bench's name
root=$(pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/meas/build/safiq_meas
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

fail() { echo "$bench: $*" >&2; exit 1; }

[ -x "$meas" ] || fail "$meas is missing; run make first"
[ -r "$cells" ] || fail "$cells is missing"

value() { sed -n "s/^$1 = //p" | tail -n 1; }

calc() {
  awk "function abs(x) { return x < 0 ? -x : x }
       function max(a, b) { return a > b ? a : b }
       function min(a, b) { return a < b ? a : b }
       BEGIN { printf \"%.6g\", ($1) }"
}

# CPU time of this shell and its finished children, in clock ticks
cpu_ticks() { awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat; }
cpu_since() { calc "($(cpu_ticks) - $1) / $(getconf CLK_TCK)"; }
