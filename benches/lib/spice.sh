# ngspice runs, deck heads and the kit-inverter drivers of the command benches

# One ngspice run: stdout to DECK.log and stderr to DECK.err (notes on stderr would land in the
# middle of echoed lines). Any error line, a missing vector, a failed measure or a missing raw file
# named after the deck voids the run.
ngspice_errors='^(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|is not available or has zero length|meas.* failed'
simulate() {
  local deck=$1 base=${1%.sp} raw; shift
  ngspice -b "$deck" > "$base.log" 2> "$base.err" || fail "ngspice failed on $deck, see $work/$base.log and $base.err"
  if grep -qiE "$ngspice_errors" "$base.log" "$base.err"; then
    fail "ngspice reported an error on $deck, see $work/$base.log and $base.err"
  fi
  for raw in "$@"; do
    [ -s "$raw" ] || fail "ngspice wrote no $raw from $deck, see $work/$base.log"
  done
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

# Kit inverters on their own rail drive the static levels hi and lo, which keeps their current out of vdd
drivers() {
  cat <<END
vio io 0 {vdd}
vhigh_in high_in 0 0
vlow_in low_in 0 {vdd}
xdrive_high high_in 0 0 io io hi sky130_fd_sc_hd__inv_1
xdrive_low low_in 0 0 io io lo sky130_fd_sc_hd__inv_1
END
}

# Driver input for a logic level at the inverter's output
drive_level() { [ "$1" = 1 ] && echo 0 || echo "$vdd"; }

# Pin with its own driver, for alter or pwl
driven_pin() {
  echo "v${1}_in ${1}_in 0 $(drive_level "$2")"
  echo "xdrive_$1 ${1}_in 0 0 io io $1 sky130_fd_sc_hd__inv_1"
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
  local name=$1 cell=$2 line=$1 port list
  list=$(ports "$cell") || exit 1
  for port in $list; do
    [ -n "${pin[$port]:-}" ] || fail "no net for port $port of $cell"
    line+=" ${pin[$port]}"
  done
  echo "$line $cell"
}

# Static control pins: enabled, pump on, preset off, divide by 6, middle fine code, coarse code 0
control_pins() {
  local band=$1 icp=$2 k
  pin[en]=hi pin[cp_en]=hi pin[preset]=lo pin[psel]=lo pin[plow]=lo pin[msel0]=lo pin[msel1]=hi
  for k in 0 1 2; do pin[band$k]=$( (( band >> k & 1 )) && echo hi || echo lo ); done
  for k in 0 1; do pin[icp$k]=$( (( icp >> k & 1 )) && echo hi || echo lo ); done
  for k in $(seq 0 11); do pin[t$k]=$( (( k < 6 )) && echo hi || echo lo ); done
  for k in $(seq 0 5); do
    pin[selp$k]=$( (( k == 0 )) && echo hi || echo lo )
    pin[seln$k]=$( (( k == 0 )) && echo hi || echo lo )
  done
}

# Drain current of the regulator's pass device, the whole vosc load, under an instance path
pass_current() {
  local name model
  read -r name model < <(awk '
    tolower($1) == ".subckt" && $2 == "safiq_ldo" { on = 1; next }
    on && tolower($1) == ".ends" { exit }
    on && $2 == "vdd" && $4 == "vosc" { print $1, $6; exit }' "$netlist") || true
  [ -n "${name:-}" ] || fail "no pass device from vdd to vosc in safiq_ldo"
  echo "@m.$1.$name.m$model[id]"
}

# The top's path from the mux outputs to the pins: pair restorers, buffers, corrector and the
# divide-by-2 pair, copied from safiq_top with vss on ground. Pin loads are left to the caller.
# The div2 port's buffer is left out. It hangs on the divider's qb, which drives nothing else, and
# its edges cost about a fifth more CPU in a transient.
output_path() {
  local lines
  lines=$(awk '
    tolower($1) == ".subckt" { on = ($2 == "safiq_top"); next }
    on && $NF ~ /^safiq_(pair_lvl|buf_pair|dcc|div2)$/ { for (i = 2; i < NF; i++) if ($i == "vss") $i = 0; print }' "$top")
  [ "$(grep -c . <<< "$lines")" = 7 ] || fail "safiq_top does not hold the two restorers, two buffers, the corrector and two divide-by-2 stages"
  echo "$lines"
}

# ngspice in pipe mode on NAME.sp, one session at a time. Each reply up to a marker is logged to
# NAME.log and checked like a batch run.
session_start() {
  session_name=$1
  : > "$session_name.log"
  coproc session { exec ngspice -p "$session_name.sp" 2> "$session_name.err"; }
}
ask() {
  local line reply=""
  printf '%s\n' "$@" "echo @@ready" >&"${session[1]}"
  while IFS= read -r line <&"${session[0]}"; do
    [ "$line" = "@@ready" ] && break
    reply+="$line"$'\n'
  done
  printf '%s' "$reply" >> "$session_name.log"
  [ "$line" = "@@ready" ] || fail "the ngspice session ended early, see $work/$session_name.log and $session_name.err"
  if grep -qiE "$ngspice_errors" "$session_name.err" || grep -qiE "$ngspice_errors" <<< "$reply"; then
    fail "ngspice reported an error in the session, see $work/$session_name.log and $session_name.err"
  fi
}
session_end() {
  printf 'quit\n' >&"${session[1]}"
  wait "$session_PID" || fail "ngspice session exited with an error, see $work/$session_name.log and $session_name.err"
  ! grep -qiE "$ngspice_errors" "$session_name.err" || fail "ngspice reported an error in the session, see $work/$session_name.err"
}
