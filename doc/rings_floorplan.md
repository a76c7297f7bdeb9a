# Rings floorplan and node wire loads

The drawn block safiq_rings holds the four rings, their followers, the cross-coupled inverters and
the mode inverters. We plan it as four matched tiles, one a ring, around a shared node channel, so
that every one of the twelve ring nodes gets exactly the same route. The schematic carries the
capacitance of that route on each node (cwire_* in spice/safiq_rings.spice) until the block is drawn
and extracted, when the estimates are dropped.

## Tile plan

The tiles sit two by two, A and B above the channel, D and C below it, each 22 um along the channel
and 30 um across it. A tile holds its own three inverter stages and every coupling device whose
output lands on one of its nodes (followers, cross-coupled inverter, mode inverters). The devices that
touch ring nodes (inverters, follower and mode input devices) sit in the half of the tile next to the
channel. The follower and mode tails only touch their own internal nets and the bias lines, so they
sit in the outer half, where their size costs the nodes nothing.

```
        +-----------+-----------+
        |  tails    |  tails    |
        |  A ring   |  B ring   |   30 um
        +-----------+-----------+
        | 12-track node channel |   11 um
        +-----------+-----------+
        |  D ring   |  C ring   |
        |  tails    |  tails    |   30 um
        +-----------+-----------+
          22 um       22 um
            ports to band bank and muxes along the bottom edge
```

## Node route

Every node has devices in all four tiles (its own inverter stage in its ring, and followers, cross or
mode inverters in the other three), so every node gets the same route:

| Segment | Layer | Width, spacing (um) | Length (um) |
|---|---|---|---|
| Channel track, full block width | met3 | 0.30, 0.60 to the next node track | 44 |
| Drops into the four tiles, 8 um each | met2 | 0.14, 0.28 to the next drop | 32 |
| Stub to the port on the bottom edge | met2 | 0.14, 0.28 | 14 |

The track order in the channel is a0, d2, c1, b0, a2, d1, c0, b2, a1, d0, c2, b1, so every track
has two neighbours 30 degrees away from it in phase, and the two outer tracks get a grounded shield
track each to see the same.

## Capacitance per um

The values come from the nominal parasitic section of the kit's Magic technology file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, `defaultareacap`, `defaultperimeter` and
`defaultsidewall`). The sidewall term is cap / (spacing + offset). We count the fringe to substrate on
both edges and the sidewall to the neighbouring tracks as grounded, because the neighbours switch at
other phases and half of the time move the same way.

| Layer | Area (aF/um2) | Fringe (aF/um, each edge) | Sidewall (aF/um) | Per um of wire (fF/um) |
|---|---|---|---|---|
| met3, 0.30 wide, 0.60 spacing both sides | 12.37 | 40.99 | 74 / (0.60 + 0.40), both sides | 0.234 |
| met2, 0.14 wide, 0.28 spacing one side | 17.5 | 37.76 | 50 / (0.28 + 0.30), one side | 0.164 |

## Node loads

| Node | met3 (um) | met2 (um) | Wire load (fF) |
|---|---|---|---|
| a0, a1, a2 | 44 | 46 | 17.8 |
| b0, b1, b2 | 44 | 46 | 17.8 |
| c0, c1, c2 | 44 | 46 | 17.8 |
| d0, d1, d2 | 44 | 46 | 17.8 |

The netlist rounds this to 18 fF a node. Vias and the contacts on the devices are left out, because
the device models already carry the diffusion and gate capacitance up to the contact.
