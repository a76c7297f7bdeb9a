# Data-lane pair skew

The data lane's complementary pair comes from two 6-to-1 muxes on the six B/D taps. The P mux takes
b0 d1 b2 d0 b1 d2 and the N mux takes the same taps turned by three inputs (d0 b1 d2 b0 d1 b2), so
with sel_n = sel_p the N output sits 180 degrees after the P output. Code n = 12 c + k selects input
c on both muxes and sets k late units in the DAC. Both mux outputs go to the lane's pair restorer
(safiq_pair_lvl), then through the paired buffers (safiq_buf_pair) to two 25 fF pins. The corrector
(safiq_dcc) senses dat_p against dat_n at the pins and integrates their difference into the data
restorer's trim (trim_dat against trim_ref), as described in doc/dcc.md.

The pair error of a code is the delay of the rising edge of dat_n after that of dat_p, less 180
degrees, with its sign (positive when dat_n is late). The pair_skew row takes, in each of 20
mismatch samples at tt, the error with the corrector closed at the code whose error is largest with
the corrector held, and holds the mean plus and minus three sigma of those 20 values within
+/-4 degrees.

## Where the error comes from

The restorer makes both output edges from the crossings of its P and N inputs. A skew of the tap
pair or of the two mux paths therefore delays both outputs alike and leaves a duty error at the
pins, which is what the corrector senses and removes. What the corrector leaves is its own offset
and finite gain, and the mean-delay mismatch of the two halves of the restorer and buffers, which
it cannot see because it compares the pins' averages. With the corrector held, the error still
depends on the code through the tap pair and the mux paths. With the corrector closed it does not,
so one closed run at each sample's worst code gives the row.

## The pair bench

The pair bench (benches/pair.sh, bench `pair`) runs three decks a sample. ngspice draws the
mismatch values in device order, so the three decks list the same devices in the same order. The
data restorer's trim input is put on a net of its own (trim_lvl), which a zero-volt source ties to
trim_ref in the search and held decks and to trim_dat in the closed deck. The corrector is present
in every deck and its integrator starts balanced, with the same .ic lines as benches/dcc.sp. The
decks copy the top's output path without its two divide-by-2 stages, which hang on the clock
restorer's outputs, on the ideal vdd and behind the restorer's output stage, so neither the rings,
vosc nor the data lane sees them.

1. Band search. Successive approximation over the bands at 0.78 vdd from quadrature starts, the
   nearer of the two bands around 600 MHz, and one secant step in vctrl.
2. Held sweep. One ngspice session from the symmetric start at code 0, paused at every read. The
   coarse codes are taken in turn, with the fine code counting up on even coarse codes and down on
   odd ones, so a select change leaves the DAC where it is and only the restorer has to recover.
3. Closed run. A new session at the worst code of the held sweep, with the loop closed from the
   start, read in windows until it has settled.

Every reading is made from the pins' edges. The pair error of a cycle is the first dat_n rise after
a dat_p rise, less 180 degrees, against that dat_p cycle's period, and a window's error is the mean
over its complete dat_p cycles.

| Rule | Held sweep | Closed run |
|---|---|---|
| Time step | 1/40 of a ring cycle | 1/64 of a ring cycle |
| Device bypass | on | off |
| First window | from 14 cycles after the start | from 20 cycles after the start |
| Hold before a read | none after a fine step, 8 cycles after a select change | |
| Window | 4 cycles | 8 cycles |
| Settled when | the first and last cycles of the window agree within 0.75 degree | from one window to the next, the error moves by less than 0.1 degree and the trim by less than 1 mV |
| Otherwise | the window moves on by 2 cycles, at most 6 times, then the code counts as unsettled | next window, at most 24, then the bench fails |

The trim test in the closed run keeps a turning point of the loop's ringing, where two windows can
read alike, from passing as settled. A select change shows a transient of 10 to 20 degrees for two
or three cycles and a tail of about a degree over five more, while a fine step shows nothing above
the cycle-to-cycle spread of about 0.4 degree at this step, which is why the drift limit sits at
0.75 degree, and why a fine code's window starts at its step: a first cycle that the step disturbed
fails the drift test and moves the window on.

With device bypass, ngspice keeps a device's currents and charges while its terminal voltages stay
within its tolerances of their last evaluation, which spares the many devices that hold still
between their edges (the band bank, the DAC, the bias, the drivers and the deselected mux inputs).
The held errors only rank the codes, and their pair error is a difference of two lanes that a
common bias error moves alike. The closed run, whose error is the row's value, evaluates every
device at every iteration.

| Figure | Meaning |
|---|---|
| band, vctrl_v | band and vctrl found for 600 MHz |
| a0_c0_deg, a0_b0_deg | ring phases at the first read, which show that the rings left the symmetric state in the right order |
| pair_mhz | frequency at code 6 |
| held_cycles, codes_extended, codes_unsettled, drift_max_deg | length of the held sweep, codes read late or never settled, largest drift of a read window |
| skew_code, open_deg | the code with the largest held error and that error |
| closed_cycles | end of the closed run's settled window |
| trim_mv | trim_dat - trim_ref over the last window |
| trim_share, trim_at_limit | share of the corrector's trim-stage tail on the trim side, and 1 when either side carries less than 5 % of it |
| residual_deg | 180 (mean of dat_p - mean of dat_n) / vdd over whole cycles of the last window, the duty difference the corrector still sees |
| skew_deg | closed error at the worst code, the row's value |
| search_cpu_s, held_cpu_s, closed_cpu_s, pair_cpu_s | CPU seconds of each step and of the run |

The bench also leaves pair_codes.txt (code, held error, drift of its window) and pair_closed.txt
(worst code, held error, closed error, trim in mV, at-limit flag, residual) in its run folder. It
fails when the rings stay near the symmetric state or run in the reversed order, when the core is
more than 2 % off 600 MHz, when any reading cannot be made, or when the closed run does not settle.

## Results at tt

In the CI of commit 70deb32 (the row's seeds 1 to 20, the held sweep as above), samples 16 and 20
closed the corrector at code 48 and did not settle: the trim keeps a swing of about 15 mV peak to
peak at 17.7 MHz there (Design failures, "Corrector limit cycle at the pair's worst code"), so the
row had no value. The other 18 closed at -3.29 to +2.90 degrees (mean -0.19, sigma 1.03), 4 of
them with the trim at its limit, in 395 to 491 CPU s a sample. The run below was made with an
earlier held sweep, which evaluated every device and held a fine code for two cycles before its
window.

The 20 samples of the row (`signoff sim signoff/safiq.toml pair --corner tt --samples 20 --seed 1
-j 3`, extracted rings, the rest on the schematic) all found band 2 at vctrl 1.379 to 1.407 V and
599.1 to 599.9 MHz at code 6. No code stayed unsettled, 2 to 15 codes a sample were read late, and
the closed run settled after 68 to 172 cycles.

| Sample | skew_code | open_deg | skew_deg | trim_mv | residual_deg | pair_cpu_s |
|---|---|---|---|---|---|---|
| 10001 | 43 | 7.54 | 0.40 | -64.5 | 0.119 | 675 |
| 10002 | 68 | 3.07 | -0.18 | -19.2 | -0.014 | 646 |
| 10003 | 7 | -9.58 | 0.11 | +113.7 (limit) | -0.184 | 686 |
| 10004 | 18 | 6.36 | 0.18 | -52.7 | 0.027 | 649 |
| 10005 | 31 | 8.32 | 0.59 | -57.6 | 0.507 | 619 |
| 10006 | 67 | 3.03 | -0.41 | -26.0 | -0.177 | 633 |
| 10007 | 27 | -5.64 | -0.19 | +59.4 | 0.388 | 642 |
| 10008 | 31 | -9.73 | -0.37 | +109.0 (limit) | -0.591 | 604 |
| 10009 | 36 | -4.78 | -0.02 | +55.1 | 0.326 | 670 |
| 10010 | 50 | 9.46 | 0.19 | -96.6 | 0.055 | 612 |
| 10011 | 39 | -8.88 | 0.21 | +112.7 (limit) | 0.017 | 597 |
| 10012 | 3 | -7.83 | 0.19 | +98.1 | 0.084 | 549 |
| 10013 | 44 | 7.60 | -0.01 | -75.7 | 0.218 | 564 |
| 10014 | 47 | 9.21 | -0.04 | -91.9 | 0.222 | 633 |
| 10015 | 0 | -14.79 | -5.19 | +108.5 (limit) | -5.393 | 669 |
| 10016 | 45 | 10.80 | 0.30 | -96.6 | 0.075 | 644 |
| 10017 | 38 | -2.86 | 0.59 | +32.7 | 0.522 | 665 |
| 10018 | 67 | -6.41 | 0.31 | +79.7 | 0.268 | 681 |
| 10019 | 46 | 6.93 | 0.07 | -68.9 | 0.093 | 798 |
| 10020 | 46 | -2.99 | 0.05 | +39.2 | 0.119 | 815 |

The closed errors have a mean of -0.16 degree and a sigma of 1.21 degrees, so the row reads -3.80
to +3.48 degrees and is met. Without sample 10015 the sigma would be about 0.3 degree. That sample
has a held error of -10 to -14.8 degrees at every code, and the corrector's trim stage ends fully
steered at +108.5 mV, so 5.2 degrees remain. Three more samples (10003, 10008, 10011) end with less
than 5 % of the trim stage's tail on one side, at +109 to +114 mV, and still close to within
0.4 degree. In those four the trim moved the pair by about 9.6 degrees, which is the reach of the
corrector on the positive side at 600 MHz and tt. The negative side reached -96.6 mV with the stage
still in its range.

The held error is mostly common to all codes of a sample (sample 10015 reads -9.7 to -14.8
degrees), while each code's sigma over the samples is 5.8 degrees RMS over the 72 codes (largest
6.5 at code 0). That matches the restorer's own duty spread in doc/dcc.md. Where the trim is in
range, the closed error follows the residual the corrector sees to within 0.6 degree (0.23 RMS),
which is the part it cannot see.

## CPU

A sample took 549 to 815 CPU seconds with three samples at a time on a shared host: 31 to 76 s for
the band search, 408 to 625 s for the held sweep (478 to 512 ring cycles) and 72 to 186 s for the
closed run. The same two first samples took 533 and 543 s on a quieter host. The held sweep alone
is three times the target of 2 CPU minutes a sample, so the target is not met with 72 codes read at
the pins. The reads are already at the shortest that settles: two cycles after a fine step and a
four-cycle window. At 32 steps a cycle and one cycle of hold after a fine step, the sweep read 37
codes late and one never settled, and took 441 s against 405 s on sample 10002, whose worst code
moved from 68 to 20.

## The 300-sample make target

`make pair-sigma` runs the bench on 300 mismatch samples at tt (seeds 1 to 300, two at a time) and
then `benches/pair.sh summary` over their run folders. The summary prints a table of every code
(mean and sigma of the held error over the samples) and these figures:

| Figure | Meaning |
|---|---|
| open_sigma_max_deg, open_sigma_max_code | the largest per-code sigma of the held error and its code |
| open_sigma_rms_deg | per-code sigma of the held error, RMS over the 72 codes |
| open_worst_mean_deg, open_worst_sigma_deg, open_worst_low_deg, open_worst_high_deg | the row's statistic on each sample's worst held error |
| skew_mean_deg, skew_sigma_deg, skew_low_deg, skew_high_deg | the row's statistic on the closed errors |
| trim_mean_mv, trim_sigma_mv, trim_at_limit_samples | the settled trims and the number of samples with the trim at its limit |

At 9 to 14 CPU minutes a sample the full run needs about 50 CPU hours, so it is left to the make
target.
