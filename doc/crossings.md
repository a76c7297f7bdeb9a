# Crossings

The sign-off corners put slow transistors with high supply-independent passives at 125 C and fast
ones at -40 C. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) allow other crossings, so
each block's shortest bench was run once more, outside CI, at four of them:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

The benches are the block decks (pfd, pump, ldo, mux, dcc), the rings alone (rings), the oscillator
core with the band bank and DAC (osc), the muxes, restorers and dividers through the 72 codes (core)
and the block fits with the loop model (model). `make crossings` runs them through
`crossings/safiq_crossings.toml`, which adds these corners to the sign-off limits, and writes the
tables in `doc/crossings_table.md` with `crossings/report.py`. Every bench ran on the drawn rings'
extraction.

## How the tables were made

The first run took the tree as it stood after the drawn rings (2026-12-21), three benches at a time.
The detector and pump changed during this work, so the pfd and pump decks, the new dcc deck and the
model bench at ss_rc_low were run again on the present cells, and those columns replace the first
run's. The other figures come from the first run, whose detector and pump were the earlier ones; the
osc, core, rings, ldo and mux benches and the model bench at the other three crossings were not run
again. In the first run the model bench at
ss_rc_low stopped at its 25-minute time-out twice, while the pump fit's operating point failed with
the earlier pump (gmin and source stepping both failed); with the present pump it finished in
328 CPU seconds. CPU seconds a corner: osc 543 to 846, core 492 to 852, model 328 to 725, rings 46 to
56.

## What failed

- **ss_cold.** The band search fails for 600 MHz. Band 0 at the high preset tap runs below
  600 MHz, so the count at the high tap falls short of the target, cal_fail rises and the PLL does
  not lock. The twelve-phase grid breaks at the window's bottom in every band (B/D 11.6 to 14.2
  degrees off), so the band's usable range starts at its middle. The phase codes lose monotonicity
  (DNL 5.6 LSB, INL 4.9 LSB), the PFD reset pulse is 263.8 ps against its 250 ps limit, and the mux's
  fall spread is 13.6 ps against 12. The model bench stopped: at the window's bottom band 0 runs at
  179 MHz against 654 MHz at its top, and its band-fit run, sized from the top's period, ends before
  two cycles of the bottom point.
- **ff_hot_low.** The grid breaks at the window's bottom in bands 1 to 7, so range_low reads
  495.5 MHz against 400, and the phase codes lose monotonicity (DNL 1.5 LSB).
- **ss_rc_low.** DNL 5.3 and INL 3.4 LSB, and the pump mismatch reads 7.4 % against 5.
- **ff_rc_high.** Bands 6 and 7 no longer overlap (a gap of 11.7 %), the rings alone read
  12.8 degrees of ring-order error, and range_low reads 403.6 MHz.

None of these was mended here. The grid and fine-span faults are the ones that hold range_low and
pi_dnl open at the sign-off corners, grown at the crossings. Each stands on the pending list.

## Band drift

The band search picks a band once, at the supply and temperature of the moment, and the band must
then hold its target over the rest of the range (review case S2). For each process we ran the
oscillator at the other end of supply and temperature from its sign-off corner (tt at 1.71 V 125 C
and 1.89 V -40 C, ss at 1.89 V -40 C and 1.71 V -40 C, ff at 1.71 V 125 C), took the band that the
search rule keeps at each condition (the slowest band at or above the target at the middle tap, or
the next one when it is nearer) and checked that the target lies inside that band's window at every
other condition of the same process. 21 of the 24 cases hold. The three that don't:

| Process | Target | Chosen at | Band | Reach where it fails |
|---|---|---|---|---|
| tt | 500 MHz | 1.89 V, -40 C | 6 | 267 to 499 MHz at 1.71 V, 125 C |
| ss | 600 MHz | 1.89 V, -40 C | 1 | 157 to 580 MHz at 1.71 V, -40 C |
| ff | 600 MHz | 1.89 V, -40 C | 7 | 333 to 580 MHz at 1.71 V, 125 C |

Each is a band chosen at the fast end (high supply, cold) that falls short at the slow end. The
logic bench's S2 scenario holds a supply fall on the ss curves at one temperature, so this is the
first run that covers temperature.

## Start from vosc = 0

The start bench (`benches/start.sh`) runs the core with its output loads, the bias, the filter and
the regulator from 0 V on every node but the supplies, with en and the filter preset (middle tap)
rising after 1 ns, band 0 and code 0 as after reset, and the pump off. The rings must end in the
forward order (a0 to b0 between 0 and 180 degrees, a0 to c0 within 20 degrees of 180), which is the
sign-off's row start_forward at ss (1.71 V) and ff (1.89 V), both at -40 C.

The filter's own preset takes 630 to 790 ns to settle, but the order is set in the rings' first
cycles. For the row, the bench therefore also drives vctrl through 100 ohm, to 0.4 vdd in 20 ns and
then to 0.78 vdd in 140 ns, a little below the preset's own slope where the rings start at ff. The
run ends 120 ns after the ramp and is read over its last 20 ns. `make start` runs the same bench on
the filter's preset alone for 1 us (`START_PRESET=filter` in the crossings configuration), at ff and
at ss cold, outside CI. Figures from the runs of 2026-12-22, extracted rings:

| Figure | ff, drive | ff, filter preset | ss cold, drive | ss cold, filter preset |
|---|---|---|---|---|
| a0 first over 0.4 V (ns) | 26.9 | 81.5 | 81.4 | 403.1 |
| Rings oscillating from (ns) | 57 | 129 | 155 | 579 |
| Forward in every 20 ns window from (ns) | 46.9 | 121.5 | 141.4 | 583.1 |
| vctrl and vosc at the end (V) | 1.470 and 1.244 | 1.456 and 1.235 | 1.316 and 1.095 | 1.313 and 1.093 |
| Frequency at the end (MHz) | 1021.8 | 1008.7 | 469.9 | 467.4 |
| a0 to b0 and a0 to c0 at the end (deg) | 66.2 and 178.4 | 66.8 and 178.3 | 87.6 and 178.7 | 87.7 and 178.7 |
| CPU (s) | 198 | 824 | 116 | 504 |

The drive reads the same order as the filter's preset at both corners, within 0.6 degree. With the
supplies up, a0 first crosses 0.4 V as the ring nodes rise with vosc, before the rings oscillate,
so the window read starts a little early. The rings start oscillating at vosc 0.85 V (drive) and
0.86 V (preset) at ff, and at 1.06 and 0.99 V at ss cold. At ff the drive passes that point at
5.1 mV/ns on vctrl against the preset's 5.5, but at ss cold the preset has slowed to 1.4 mV/ns there
and the drive is 3.4 times faster, so it carries vosc further before the first cycles. That slower
start is covered by `make start` only. The earlier runs stepped the supplies up from 0 V and
read forward from 152 and 670 ns (Design failures, "Start bench with the supply stepped from 0 V").
