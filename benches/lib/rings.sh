# Ring start conditions and the open core of the command benches

ring_nodes=(a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2)

# Place of each node on the 30-degree grid, degrees after a0
declare -A grid_place=([a0]=0 [d2]=30 [c1]=60 [b0]=90 [a2]=120 [d1]=150
                       [c0]=180 [b2]=210 [a1]=240 [d0]=270 [c2]=300 [b1]=330)

# Distance of a phase from its place, wrapped to 0 to 180 degrees
place_error() {
  awk -v phase="$1" -v place="$2" 'BEGIN { x = phase - place; x -= 360 * int(x / 360)
    if (x > 180) x -= 360; if (x < -180) x += 360; printf "%.6g", (x < 0 ? -x : x) }'
}

# Node levels of the two starts in units of the high level, in the order of ring_nodes
symmetric_levels=(0 1 0 0 0 1 0 1 0 0 0 1)
quadrature_levels=(0 1 0 0 1 1 1 0 1 1 0 0)

# .ic lines of a start: symmetric (a_j = c_j, b_j = d_j), quadrature, or the name of a deck
# parameter that moves every node from the symmetric level (0) to the quadrature level (1). The two
# fixed names win, so such a parameter must be called something else (quadrature_start, say).
ring_start() {
  local prefix=$1 high=$2 mix=$3 i level line=".ic"
  for i in "${!ring_nodes[@]}"; do
    case $mix in
      symmetric) level=$(calc "$high * ${symmetric_levels[i]}") ;;
      quadrature) level=$(calc "$high * ${quadrature_levels[i]}") ;;
      *)
        case ${symmetric_levels[i]}${quadrature_levels[i]} in
          00) level=0 ;; 11) level="{$high}" ;;
          01) level="{$high*$mix}" ;; 10) level="{$high*(1-$mix)}" ;;
        esac ;;
    esac
    line+=" v($prefix${ring_nodes[i]})=$level"
  done
  echo "$line"
}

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
