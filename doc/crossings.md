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

- **ss_cold.** The twelve-phase grid breaks at the window's bottom in every band (B/D 11.6 to 14.2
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

`make start` runs the start bench (`benches/start.sh`) at ff and at slow and cold: the core with its
output loads, the bias, the filter and the regulator from 0 V on every node, with en and the filter
preset (middle tap) rising after 1 ns, band 0 and code 0 as after reset, and the pump off, for 1 us.
The rings must end in the forward order (a0 to b0 between 0 and 180 degrees, a0 to c0 within 20
degrees of 180). Figures from the runs of 2026-12-21, extracted rings:

| Figure | ff | ss, 1.71 V, -40 C |
|---|---|---|
| First a0 edge over 0.4 V (ns) | 112 | 490 |
| Forward in every 20 ns window from (ns) | 152 | 670 |
| vctrl and vosc at 1 us (V) | 1.456 and 1.229 | 1.313 and 1.067 |
| a0 to b0 and a0 to c0 at 1 us (deg) | 67.1 and 178.3 | 90.4 and 178.8 |
| CPU (s) | 491 | 335 |

Both settle in the forward order. vctrl is still 1 to 2 % short of the tap at 1 us, so the preset
sets the run's length, and the bench is not yet a row of the sign-off (about 8 CPU minutes at ff).
