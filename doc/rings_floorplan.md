# Rings layout and node wire loads

The drawn block safiq_rings holds the four rings, their followers, the cross-coupled inverters and
the mode inverters. `layout/safiq_rings.py` draws it with gdstk from the schematic
(`spice/safiq_rings.spice`), so a size changed there is drawn on the next `make layout`. The
picture is `doc/safiq_rings.png` (`make picture`).

## Plan

Every device that touches a ring node has a twin of the other type with the same gate net and the
same node net: the ring, cross-coupled and mode inverters are NMOS/PMOS pairs, and the two halves of
a follower share their gate and source. We draw each twin as one column, like a standard-cell
inverter: the NMOS next to the node channel, the PMOS beyond it, one poly gate through both, and a
met1 jog between them that joins the two node strips. The NMOS far strip (its source, or the follower
drain) leaves on met2 over the PMOS. Each column therefore reaches the node channel with exactly two
stubs, one to its gate's track and one to its node's track.

Half of the 54 twins sit above the node channel and half below it, each half with its own tails:

```
        vosc rail, bias vbp_l, vbp_e, vbp_fb, ntap
        PMOS tails (mode and follower)          12 um fingers at most
        tail channel: vosc, PMOS tail segments, vss, NMOS tail segments
        ptap, NMOS tails (mode and follower)
        bias vbn_fb, vbn_e, vbn_l, supplies vss, vosc
        ntap, PMOS halves of the twins
        NMOS halves of the twins, ptap
        node channel: shield, 12 node tracks, shield (met2, 0.6 um pitch)
        (the lower half, mirrored)
```

A tailed twin (mode inverter or follower) reaches its two tails' drain segments on met3 risers, and
sits at the left edge of its tails, so every segment stays under its own tails. The free twins (ring
and cross-coupled inverters) fill the room that the wider tails leave. The upper twins reach the
node tracks on met1; the lower twins change to met3 below the channel, so the two halves' stubs never
meet. Each half gets two of the four mode groups, one strong and one weak, so both halves are about
as wide. The supplies and the six bias lines join on met3 straps at the left edge.

The node tracks run the whole width in the order a0, d2, c1, b0, a2, d1, c0, b2, a1, d0, c2, b1, so
every track's neighbours are 30 degrees away in phase, and grounded shields sit beside the outer two.

## Extracted node loads

Magic's capacitance extraction (`make node-loads`, which runs `signoff extract` and sums the
netlist with `layout/node_loads.py`) gives these wiring loads, beyond the device models' own
capacitance:

| Node | Total (fF) | To supplies (fF) | To other ring nodes (fF) | To tail and bias nets (fF) |
|---|---|---|---|---|
| a0 | 28.9 | 12.3 | 14.1 | 2.5 |
| a1 | 32.4 | 10.3 | 20.0 | 2.1 |
| a2 | 32.7 | 9.5 | 20.9 | 2.4 |
| b0 | 34.0 | 9.5 | 20.6 | 3.9 |
| b1 | 33.9 | 13.3 | 17.3 | 3.3 |
| b2 | 34.2 | 9.3 | 21.6 | 3.3 |
| c0 | 33.0 | 9.7 | 21.2 | 2.1 |
| c1 | 34.7 | 9.5 | 22.7 | 2.5 |
| c2 | 31.1 | 10.0 | 19.0 | 2.0 |
| d0 | 32.4 | 9.2 | 19.6 | 3.6 |
| d1 | 34.7 | 8.9 | 21.9 | 3.9 |
| d2 | 32.4 | 9.1 | 19.4 | 3.8 |

The twelve loads lie between 28.9 and 34.7 fF. The two outer tracks (a0, b1) have a grounded shield
on one side instead of a ring node, so they carry more to the supplies and less to the other nodes.
Most of each load is coupling to other ring nodes: about 4 fF to each neighbouring track, and 0.3 to
2.6 fF to every node whose track its stubs cross. The floorplan before drawing estimated 18 fF a node
from a 44 um channel track and its drops; the drawn tracks are 41 um long, but the stubs of nine
twins a node cross up to thirteen other tracks, and that crossing load was not in the estimate.
The first drawing, with every twin crossing the channel twice, gave 42 to 46 fF (Design failures,
Wiring loads of the first drawn rings).

The block is 47.6 by 107.7 um including the met3 straps.
