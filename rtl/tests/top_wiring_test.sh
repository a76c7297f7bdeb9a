#!/usr/bin/env bash
# Tests of top_wiring.sh on small cases, each a variant of one good set
set -uo pipefail

check=$(dirname "$0")/../top_wiring.sh
cases=$(dirname "$0")/../../tests/cases/wiring
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# expect_misses NAME N CTRL TABLE TOP
expect_misses() {
  local output
  if ! output=$("$check" "$3" "$4" "$5" 2>&1); then
    echo "FAIL $1: the check stopped: $output"; failures=$((failures + 1)); return
  fi
  if ! grep -qx "top_wiring_misses = $2" <<< "$output"; then
    echo "FAIL $1: expected $2 misses, got: $output"; failures=$((failures + 1)); return
  fi
  if [ -n "${6:-}" ] && ! grep -q "$6" <<< "$output"; then
    echo "FAIL $1: no line naming $6 in: $output"; failures=$((failures + 1)); return
  fi
  echo "pass $1"
}

# expect_stop NAME CTRL TABLE TOP
expect_stop() {
  if "$check" "$2" "$3" "$4" > "$work/out" 2>&1; then
    echo "FAIL $1: the check ran to a figure: $(cat "$work/out")"; failures=$((failures + 1))
  else
    echo "pass $1"
  fi
}

ctrl=$cases/ctrl.sv table=$cases/table.md top=$cases/top_ports.txt

# good set
expect_misses complete 0 "$ctrl" "$table" "$top"

# the top without its divide-by-2 output
grep -vx div2 "$top" > "$work/no_div2.txt"
expect_misses top_without_div2 1 "$ctrl" "$table" "$work/no_div2.txt" "logic port div2 is wired to div2"

# one bit of a bus missing from the top
grep -vx band2 "$top" > "$work/no_band2.txt"
expect_misses top_without_band2 1 "$ctrl" "$table" "$work/no_band2.txt" "band\[2\] is wired to band2"

# a logic port with no row, and a row for a port that the logic lacks
grep -v '^| `fb` ' "$table" > "$work/no_fb.md"
expect_misses table_without_fb 1 "$ctrl" "$work/no_fb.md" "$top" "logic port fb has no row"
sed 's/^| `locked` | chip pin |/| `locked` | chip pin |\n| `spare` | chip pin |/' "$table" > "$work/spare.md"
expect_misses table_with_spare 1 "$ctrl" "$work/spare.md" "$top" "spare, which is not a port"

# the two bits of psel swapped still name real top ports, so the check cannot see it
sed 's/`psel` | high/`plow` | high/; s/`plow` | low/`psel` | low/' "$table" > "$work/swapped.md"
expect_misses psel_swapped_not_seen 0 "$ctrl" "$work/swapped.md" "$top"

# garbled or missing inputs
sed 's/`band2` to `band0`/`band2` to `band1`/' "$table" > "$work/width.md"
expect_stop range_of_other_width "$ctrl" "$work/width.md" "$top"
sed 's/^| `fb` | `fb` |/| fb | `fb` |/' "$table" > "$work/bare.md"
expect_stop logic_port_without_quotes "$ctrl" "$work/bare.md" "$top"
sed 's/^## Wiring to the analog top/## Wiring/' "$table" > "$work/heading.md"
expect_stop no_section "$ctrl" "$work/heading.md" "$top"
sed 's/^div2$/div2 fb/' "$top" > "$work/two_ports.txt"
expect_stop two_top_ports_on_a_line "$ctrl" "$table" "$work/two_ports.txt"
grep -v '^);' "$ctrl" > "$work/open.sv"
expect_stop port_list_without_end "$work/open.sv" "$table" "$top"
sed 's/output logic \[2:0\]  band/output logic [2:0]  band, spare/' "$ctrl" > "$work/two.sv"
expect_stop two_ports_on_a_line "$work/two.sv" "$table" "$top"
expect_stop missing_file "$ctrl" "$table" "$work/absent.txt"
: > "$work/empty.md"
expect_stop empty_table_file "$ctrl" "$work/empty.md" "$top"
printf '\n' > "$work/no_ports.txt"
expect_stop no_top_ports "$ctrl" "$table" "$work/no_ports.txt"
sed 's/^| `fb` | `fb` | divided clock |/&\n| `fb` | `fb` | again |/' "$table" > "$work/same.md"
expect_stop two_rows_for_fb "$ctrl" "$work/same.md" "$top"

echo "top_wiring_test_failures = $failures"
[ "$failures" -eq 0 ]
