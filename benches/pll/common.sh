# Shared set-up of the PLL benches, sourced from the project's root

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
bench=${bench:-pll}

ref_hz=50e6
ref_period=20e-9

fail() { echo "$bench: $*" >&2; exit 1; }

[ -x "$meas" ] || fail "$meas is missing; run make first"
[ -r "$top" ] || fail "$top is missing"
[ -r "$cells" ] || fail "$cells is missing"

value() { sed -n "s/^$1 = //p" | tail -n 1; }

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }

# Nine digits for the fit file
precise() { awk "BEGIN { printf \"%.9g\", ($1) }"; }

is_true() { awk "BEGIN { exit !($1) }"; }

cpu_seconds() { awk -v tick="$(getconf CLK_TCK)" '{ printf "%.2f", ($14 + $15 + $16 + $17) / tick }' /proc/$$/stat; }

# ngspice run, voided by any error line in its log
simulate() {
  local deck=$1 log=${1%.sp}.log
  ngspice -b "$deck" > "$log" 2>&1 || fail "ngspice failed on $deck, see $work/$log"
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|meas.*failed' "$log"; then
    fail "ngspice reported an error on $deck, see $work/$log"
  fi
}

# Number that a deck echoed as "name = value"
deck_value() {
  local found
  found=$(value "$2" < "${1%.sp}.log")
  [ -n "$found" ] || fail "no $2 in $work/${1%.sp}.log"
  [[ $found =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$2 in $work/${1%.sp}.log is not a number: $found"
  echo "$found"
}

# Deck title, models, cells and the top's subcircuits
deck_head() {
  echo "* SAFIQ $1 at $corner"
  echo ".include \"$header\""
  echo ".include \"$netlist\""
  echo ".include \"$top\""
  echo ".include \"$cells\""
  echo ".param vdd=$vdd"
  echo "vdd vdd 0 {vdd}"
}

# Port list of a subcircuit
subcircuit_files=("$netlist" "$top")
ports() {
  local cell=$1 file list
  for file in "${subcircuit_files[@]}"; do
    list=$(awk -v cell="$cell" '
      tolower($1) == ".subckt" && $2 == cell { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) print $i; next }
      on && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) print $i; next }
      on { exit }' "$file")
    if [ -n "$list" ]; then echo "$list"; return; fi
  done
  fail "no subcircuit $cell in ${subcircuit_files[*]}"
}

# Instance line. Every port is looked up by name in pin, so a new or reordered port stops the
# bench here instead of shifting the nets.
declare -A pin=()
instance() {
  local name=$1 cell=$2 line=$1 port
  for port in $(ports "$cell"); do
    [ -n "${pin[$port]:-}" ] || fail "no net for port $port of $cell"
    line+=" ${pin[$port]}"
  done
  echo "$line $cell"
}

# Kit inverter drivers on their own rail, which keeps their current out of vdd
drivers() {
  cat <<EOF
vio io 0 {vdd}
vhigh_in high_in 0 0
vlow_in low_in 0 {vdd}
xdrive_high high_in 0 0 io io hi sky130_fd_sc_hd__inv_1
xdrive_low low_in 0 0 io io lo sky130_fd_sc_hd__inv_1
EOF
}

# Pin with its own driver, for alter or pwl
driven_pin() {
  local net=$1 level=$2
  echo "v${net}_in ${net}_in 0 $( [ "$level" = 1 ] && echo 0 || echo "{vdd}" )"
  echo "xdrive_$net ${net}_in 0 0 io io $net sky130_fd_sc_hd__inv_1"
}

# Driver input for a pin level
drive_level() { [ "$1" = 1 ] && echo 0 || echo "$vdd"; }

# Static control pins: enabled, pump on, preset off, divide by 6, middle fine code, coarse code 0
control_pins() {
  local band=$1 icp=$2 k
  pin[en]=hi pin[cp_en]=hi pin[preset]=lo pin[psel]=lo pin[plow]=lo pin[msel0]=lo pin[msel1]=hi
  pin[band0]=$( (( band & 1 )) && echo hi || echo lo )
  pin[band1]=$( (( band >> 1 & 1 )) && echo hi || echo lo )
  pin[band2]=$( (( band >> 2 & 1 )) && echo hi || echo lo )
  pin[icp0]=$( (( icp & 1 )) && echo hi || echo lo )
  pin[icp1]=$( (( icp >> 1 & 1 )) && echo hi || echo lo )
  for k in $(seq 0 11); do pin[t$k]=$( (( k < 6 )) && echo hi || echo lo ); done
  for k in $(seq 0 5); do
    pin[selp$k]=$( (( k == 0 )) && echo hi || echo lo )
    pin[seln$k]=$( (( k == 0 )) && echo hi || echo lo )
  done
}

# Symmetric start, a_j = c_j and b_j = d_j
symmetric_start() {
  local prefix=$1 high=$2
  echo ".ic v(${prefix}a0)=0 v(${prefix}c0)=0 v(${prefix}a1)=$high v(${prefix}c1)=$high v(${prefix}a2)=0 v(${prefix}c2)=0"
  echo ".ic v(${prefix}b0)=0 v(${prefix}d0)=0 v(${prefix}b1)=0 v(${prefix}d1)=0 v(${prefix}b2)=$high v(${prefix}d2)=$high"
}

# Quadrature start
quadrature_start() {
  local prefix=$1 high=$2
  echo ".ic v(${prefix}a0)=0 v(${prefix}a1)=$high v(${prefix}a2)=0 v(${prefix}c0)=$high v(${prefix}c1)=0 v(${prefix}c2)=$high"
  echo ".ic v(${prefix}b0)=0 v(${prefix}b1)=$high v(${prefix}b2)=$high v(${prefix}d0)=$high v(${prefix}d1)=0 v(${prefix}d2)=0"
}

ring_nodes=(a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2)

# Core with its ring nodes and vosc as ports, written to the given file
open_core() {
  awk -v nodes="${ring_nodes[*]} vosc" '
    tolower($1) == ".subckt" && $2 == "safiq_core" { on = 1; $2 = "safiq_core_open"; ports = 1 }
    on && ports && !/^\+/ && $2 != "safiq_core_open" { print "+ " nodes; ports = 0 }
    on { print }
    on && tolower($1) == ".ends" { exit }' "$top" | sed 's/^\.ends.*/.ends safiq_core_open/' > "$1"
  grep -q '^\.ends safiq_core_open' "$1" || fail "no safiq_core in $top"
  subcircuit_files+=("$1")
}
