#!/usr/bin/env python3
"""Sums the extracted wiring capacitance on each ring node: node_loads.py build/extracted/safiq_rings.spice"""
import sys
from collections import defaultdict

NODES = [f"{ring}{stage}" for ring in "abcd" for stage in range(3)]
SUPPLIES = {"vss", "vosc"}

loads = defaultdict(lambda: defaultdict(float))
for line in open(sys.argv[1]):
    words = line.split()
    if not words or not words[0].lower().startswith("c"):
        continue
    first, second, farad = words[1], words[2], float(words[3])
    for node, other in ((first, second), (second, first)):
        if node not in NODES:
            continue
        group = "supply" if other in SUPPLIES else "node" if other in NODES else "other"
        loads[node][group] += farad * 1e15

missing = [node for node in NODES if node not in loads]
if missing:
    sys.exit(f"node_loads: no capacitance on {' '.join(missing)}")

print("| Node | Total (fF) | To supplies (fF) | To other ring nodes (fF) | To tail and bias nets (fF) |")
print("|---|---|---|---|---|")
for node in NODES:
    parts = loads[node]
    total = sum(parts.values())
    print(f"| {node} | {total:.1f} | {parts['supply']:.1f} | {parts['node']:.1f} | {parts['other']:.1f} |")
