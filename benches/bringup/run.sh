#!/usr/bin/env bash
# Bring-up of the loop at tt: the named blocks run as behavioural stand-ins, the rest as transistors
# usage: benches/bringup/run.sh NAME [block ...]   (blocks as safiq_pfd, or "all")
set -euo pipefail
name=${1:?name of the run}; shift
root=$(pwd)
work=$root/build/bringup/$name
rm -rf "$work"; mkdir -p "$work"

all="safiq_bias safiq_pfd safiq_cp safiq_lpf safiq_ldo safiq_rings safiq_band safiq_dac safiq_mux safiq_lvl safiq_div2 safiq_div456 safiq_buf"
standins=" $* "
[ "$standins" = " all " ] && standins=" $all "

# Stand-ins come first because ngspice keeps the first definition of a subcircuit
{
  for block in $all; do
    case "$standins" in *" $block "*) cat "benches/bringup/behavioural/$block.spice" ;; esac
  done
  for block in $all; do
    case "$standins" in *" $block "*) ;; *) cat "spice/$block.spice" ;; esac
  done
} > "$work/cells.spice"

make -s models
# One thread an ngspice run, as under sign-off
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$work/.spiceinit"
SIGNOFF_HEADER=$root/build/models/tt.lib SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_DIR=$work \
SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt benches/loop.sh | tee "$work/figures.txt"
