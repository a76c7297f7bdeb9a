#!/usr/bin/env bash
# Logic-to-analog-top wiring check: CTRL_SV TABLE_MD TOP_PORTS
#
# Every port bit of safiq_ctrl must have a row in the table under "## Wiring to the analog top",
# and every analog top port that a row names must be in TOP_PORTS, safiq_top's ports one a line
# (the bench library's ports safiq_top). Prints one line a miss and top_wiring_misses = N, and
# exits 2 on a file, row or port list that it cannot read.
set -euo pipefail

[ $# -eq 3 ] || { echo "usage: top_wiring.sh CTRL_SV TABLE_MD TOP_PORTS" >&2; exit 2; }
for file in "$@"; do
  [ -s "$file" ] || { echo "top_wiring: no file $file" >&2; exit 2; }
done

awk '
function die(message) { print "top_wiring: " message > "/dev/stderr"; failed = 1; exit 2 }
function strip(text) { gsub(/^[ \t]+|[ \t]+$/, "", text); return text }

FNR == 1 { part++ }

# module ports, one declaration a line
part == 1 && /^[ \t]*module[ \t]+safiq_ctrl[ \t]*(#|\()/ { in_module = 1; next }
part == 1 && in_module && /^[ \t]*\);/ { in_module = 0; module_closed = 1; next }
part == 1 && in_module {
  line = $0
  sub(/\/\/.*/, "", line)
  if (strip(line) == "") next
  if (!match(line, /^[ \t]*(input|output|inout)[ \t]+(logic|wire)?[ \t]*/)) die("unparsed port line: " $0)
  line = substr(line, RLENGTH + 1)
  high = 0; low = 0; bus = 0
  if (match(line, /^\[[0-9]+:[0-9]+\][ \t]*/)) {
    range = substr(line, 2, RLENGTH - 1); sub(/\].*/, "", range)
    split(range, limits, ":"); high = limits[1] + 0; low = limits[2] + 0; bus = 1
    line = substr(line, RLENGTH + 1)
  }
  sub(/[ \t]*,?[ \t]*$/, "", line)
  if (line !~ /^[A-Za-z_][A-Za-z0-9_]*$/) die("unparsed port line: " $0)
  ports++; port_name[ports] = line; port_bus[line] = bus; port_high[line] = high; port_low[line] = low
  next
}

# the wiring table
part == 2 && /^## Wiring to the analog top[ \t]*$/ { in_section = 1; next }
part == 2 && in_section && /^#/ { in_section = 0; next }
part == 2 && in_section && /^\|/ {
  cells = split($0, cell, "|")
  if (cells < 4) die("unparsed row: " $0)
  logic_text = strip(cell[2]); top_text = strip(cell[3])
  if (logic_text ~ /^-+$/ || logic_text == "Logic port") next
  rows++

  if (match(logic_text, /^`[A-Za-z_][A-Za-z0-9_]*\[[0-9]+:[0-9]+\]`$/)) {
    name = logic_text; gsub(/`|\[.*/, "", name)
    range = logic_text; sub(/^[^[]*\[/, "", range); sub(/\].*/, "", range)
    split(range, limits, ":"); from = limits[1] + 0; to = limits[2] + 0
  } else if (match(logic_text, /^`[A-Za-z_][A-Za-z0-9_]*\[[0-9]+\]`$/)) {
    name = logic_text; gsub(/`|\[.*/, "", name)
    range = logic_text; sub(/^[^[]*\[/, "", range); sub(/\].*/, "", range)
    from = range + 0; to = from
  } else if (match(logic_text, /^`[A-Za-z_][A-Za-z0-9_]*`$/)) {
    name = logic_text; gsub(/`/, "", name); from = -1; to = -1
  } else die("unparsed logic port in row: " $0)
  width = (from < 0) ? 1 : (from > to ? from - to : to - from) + 1

  if (top_text == "chip pin") {
    for (k = 0; k < width; k++) assign(name, from, to, k, "")
  } else if (match(top_text, /^`[A-Za-z_][A-Za-z0-9_]*`$/)) {
    if (width != 1) die("one top port for " width " bits in row: " $0)
    gsub(/`/, "", top_text); assign(name, from, to, 0, top_text)
  } else if (match(top_text, /^`[A-Za-z_]+[0-9]+` to `[A-Za-z_]+[0-9]+`$/)) {
    split(top_text, ends, " to ")
    first = ends[1]; gsub(/`/, "", first); last = ends[2]; gsub(/`/, "", last)
    prefix = first; sub(/[0-9]+$/, "", prefix); other = last; sub(/[0-9]+$/, "", other)
    start = substr(first, length(prefix) + 1) + 0; stop = substr(last, length(other) + 1) + 0
    if (prefix != other) die("top range over two names in row: " $0)
    if ((start > stop ? start - stop : stop - start) + 1 != width) die("top range of another width in row: " $0)
    step = (start > stop) ? -1 : 1
    for (k = 0; k < width; k++) assign(name, from, to, k, prefix (start + k * step))
  } else die("unparsed top port in row: " $0)
  next
}

# safiq_top ports, one a line
part == 3 {
  if (NF != 1) die("unparsed top port line: " $0)
  top_port[$1] = 1; top_ports++
  next
}

function assign(name, from, to, k, port,    bit) {
  bit = (from < 0) ? name : name "[" (from > to ? from - k : from + k) "]"
  if (bit in wired) die("two rows for " bit)
  wired[bit] = port; bit_port[bit] = name; bits++; bit_list[bits] = bit
}

END {
  if (failed) exit 2
  if (part != 3) die("expected three files")
  if (ports == 0) die("no ports of safiq_ctrl")
  if (!module_closed) die("the port list of safiq_ctrl does not end")
  if (rows == 0) die("no rows under \"## Wiring to the analog top\"")
  if (top_ports == 0) die("no ports of safiq_top")

  misses = 0
  for (p = 1; p <= ports; p++) {
    name = port_name[p]
    width = port_bus[name] ? port_high[name] - port_low[name] + 1 : 1
    for (k = 0; k < width; k++) ctrl_bit[port_bus[name] ? name "[" port_low[name] + k "]" : name] = 1
  }
  for (p = 1; p <= ports; p++) {
    name = port_name[p]
    width = port_bus[name] ? port_high[name] - port_low[name] + 1 : 1
    for (k = 0; k < width; k++) {
      bit = port_bus[name] ? name "[" port_low[name] + k "]" : name
      if (!(bit in wired)) { print "miss: logic port " bit " has no row in the wiring table"; misses++ }
      else if (wired[bit] != "" && !(wired[bit] in top_port)) {
        print "miss: logic port " bit " is wired to " wired[bit] ", which is not a port of safiq_top"; misses++
      }
    }
  }
  for (b = 1; b <= bits; b++) {
    if (!(bit_list[b] in ctrl_bit)) { print "miss: the wiring table has " bit_list[b] ", which is not a port of safiq_ctrl"; misses++ }
  }
  print "top_wiring_misses = " misses
}' "$@"
