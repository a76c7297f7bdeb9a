# Data-lane pair skew

The data lane's complementary pair comes from two 6-to-1 muxes on the six B/D taps. The P mux takes
b0 d1 b2 d0 b1 d2 and the N mux takes the same taps turned by three inputs (d0 b1 d2 b0 d1 b2), so
with sel_n = sel_p the N output sits 180 degrees after the P output. Code n = 12 c + k selects input
c on both muxes and sets k late units in the DAC. Each mux output goes through its own restorer
(safiq_lvl) and buffer (safiq_buf) to a 25 fF pin.

The pair error of a code is the delay of the rising edge of dat_n after that of dat_p, less 180
degrees, with its sign (positive when dat_n is late). The specification holds the pair within
4 degrees of 180 under mismatch, untrimmed. The pair_skew row takes the code with the largest
|error| in each of 20 mismatch samples at tt and holds the mean plus and minus three sigma of those
20 values within +/-4 degrees. The architecture budgets a sigma of 0.7 degrees (3.2 ps) for each
code (design review finding R10).

## Where the error comes from

| Part | From | To | What moves it |
|---|---|---|---|
| Tap pair | P tap of coarse code c | N tap of coarse code c | fine code k, rings, followers and their tails |
| Mux path | each tap | its mux output | the input's gates and enable flop, and the tap's edge shape |
| Common path | mux output | pin | restorer and buffer, and the duty cycle the mux hands them |

The tap pair and the mux path make up the per-tap path of the architecture, and the common path is
the restorer and buffer. The three parts add, so the pair error of code 12 c + k is the error of tap
pair c at fine code k plus the mux and common paths of coarse code c. Only six tap pairs exist
(b_j against d_j, each used by two coarse codes with opposite sign), but the bench reads all six as
they are wired, so a change of mux wiring is picked up from safiq_top.

## The pair bench

A direct sweep of the 72 codes at the pins takes about 14 CPU minutes a sample, because every coarse
step needs the restorers to settle again. The pair bench (benches/pair.sh, bench `pair`) builds the
72 errors from the three parts in a single shorter transient.

It first finds the band and vctrl for 600 MHz: successive approximation over the bands at 0.78 vdd
from quadrature starts, the nearer of the two bands around 600 MHz, and one secant step in vctrl.
It then runs one transient from the symmetric start with two windows on each coarse code.

| Coarse code | Tap window, fine code | Path window, fine code |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 2 | 3 |
| 2 | 4 | 5 |
| 3 | 7 | 6 |
| 4 | 9 | 8 |
| 5 | 11 | 10 |

Every window reads all six tap pairs on the ring nodes, so the twelve windows give every pair at
every fine code. The path window also reads the selected coarse code's mux path (each tap to its mux
output) and common path (mux output to pin). A select change leaves one ring cycle in which both
taps are enabled, and the AC-coupled restorers need about 14 ring cycles to recover from that duty
step. The tap window takes the first part of that time, and the path window starts 15 cycles after
the select change, one DAC step after the tap window. A jump of several DAC units between the two
windows upset the restorers again just before the path window, by up to 1.5 degrees on one sample.
The time step is 1/64 of a ring cycle.

| Figure | Meaning |
|---|---|
| band, vctrl_v | band and vctrl found for 600 MHz |
| a0_c0_deg, a0_b0_deg | ring phases in the first window, which show that the rings left the symmetric state in the right order |
| pair_mhz | frequency at fine code 6 (the fine code moves it by about 1 %) |
| tap_max_deg, path_max_deg | largest tap pair error and largest mux plus common path |
| skew_code, skew_deg | the code with the largest pair error and that error, with its sign |
| pair_cpu_s | CPU seconds of the run |

The bench also leaves pair_codes.txt in its run folder, one line per code with the pair error, the
tap pair part, the mux part and the common part, for the statistics below. The bench fails when
the rings stay near the symmetric state or run in the reversed order, when the core is more than
2 % off 600 MHz, or when any phase cannot be read.

## Check against the direct sweep

With PAIR_DIRECT=1 the bench adds a direct sweep of the 72 codes at the pins, with the same time
step and settling, and prints skew_direct_deg, skew_direct_code and decomposition_error_deg (the
largest difference between the sum and the direct reading over the 72 codes). The sweep takes about
14 CPU minutes more, past the bench's 10-minute limit in the sign-off configuration, so the check
was run outside sign-off with the header and netlist that sign-off gives the bench. It was run on
the nominal sample and on mismatch sample 1, both at tt, on the schematic of the results below.

| Figure | Nominal | Sample 1 |
|---|---|---|
| skew_deg, from the sum | 0.37 (code 16) | 4.84 (code 35) |
| skew_direct_deg | -0.50 (code 54) | 5.01 (code 31) |
| decomposition_error_deg | 0.78 (code 54) | 1.00 (code 60) |
| RMS difference over the 72 codes | 0.23 | 0.43 |
| direct_cpu_s | 864 s | 856 s |

So the sum holds within 1.0 degree of the direct sweep at every code, 0.4 degrees RMS, and its
worst code reads within 0.2 degrees of the direct sweep's worst on the mismatch sample. Two things
set the difference. The mux and common paths move a little with the fine code, because the taps'
edges and duty cycle change with it, and the bench reads them at one fine code per coarse code. And
the direct sweep itself reads neighbouring codes up to about 0.5 degrees apart where the tap pairs
change smoothly, from the time step on the fast pin edges.

## Results at tt

On the present core (ring NMOS at L 0.15; `signoff sim signoff/safiq.toml pair --corner tt --samples
20`, seeds 1 to 20, 2026-12-20) the 20 worst codes have a mean of 1.05 degrees and a sigma of 5.36
degrees, so the row reads -15.0 to +17.1 degrees and is missed. The summary gives a per-code sigma of
2.97 degrees RMS (largest 3.63 at code 12): tap pairs 1.41, mux paths 2.15, per-tap path 2.62,
restorer and buffer 1.96. Each sample took 165 to 235 CPU seconds. The rest of this section is the
earlier core's run.

These runs used the schematic as it stood at the time: the rings, DAC and muxes after the repairs of
design review findings B2 to B4 (follower tails sized for matching, the retiming flops behind a tap
inverter, the same gates from every mux input, equal loads on all twelve ring nodes) and the
first-cut restorers and buffers. The search picked band 0 at vctrl 1.38 to 1.42 V in every sample.

On the nominal sample the tap pairs stay within 0.05 degrees and the mux and common paths within
0.33 degrees, and the direct sweep reads every code within 0.5 degrees of 180, so without mismatch
the pair is well inside the row.

The 20 mismatch samples of the pair_skew row (`signoff sim signoff/safiq.toml pair --corner tt
--samples 20`, seeds 1 to 20) gave:

| Sample | skew_deg | skew_code | tap_max_deg | path_max_deg | pair_cpu_s |
|---|---|---|---|---|---|
| 1 | 4.84 | 35 | 1.58 | 5.46 | 164 |
| 2 | -3.27 | 36 | 1.44 | 2.36 | 147 |
| 3 | -4.52 | 33 | 1.90 | 2.62 | 236 |
| 4 | -4.61 | 3 | 1.23 | 3.63 | 231 |
| 5 | -4.69 | 12 | 1.73 | 3.18 | 194 |
| 6 | 3.47 | 69 | 3.05 | 2.93 | 171 |
| 7 | 5.55 | 48 | 3.28 | 2.75 | 206 |
| 8 | -4.60 | 4 | 2.74 | 2.58 | 216 |
| 9 | -7.50 | 45 | 1.35 | 6.16 | 223 |
| 10 | 3.48 | 35 | 0.93 | 2.55 | 224 |
| 11 | 6.21 | 20 | 1.74 | 4.47 | 157 |
| 12 | -4.79 | 66 | 1.76 | 4.73 | 131 |
| 13 | -4.20 | 47 | 2.06 | 3.51 | 200 |
| 14 | 2.05 | 37 | 1.66 | 2.42 | 189 |
| 15 | -3.71 | 13 | 0.80 | 3.19 | 178 |
| 16 | 5.73 | 36 | 1.13 | 4.67 | 171 |
| 17 | -4.32 | 0 | 1.23 | 3.09 | 213 |
| 18 | -1.99 | 27 | 1.50 | 1.97 | 214 |
| 19 | 4.93 | 12 | 1.21 | 3.73 | 214 |
| 20 | -3.42 | 48 | 1.27 | 2.75 | 240 |

Their mean is -0.77 degrees and their sigma 4.63 degrees, so the row's mean plus and minus three
sigma runs from -14.65 to +13.12 degrees against +/-4, and pair_skew is missed. Because the row
takes each sample's worst code with its sign, the 20 values split into a positive and a negative
group, and three sigma of them is about three times the typical worst magnitude. The row therefore
needs every sample's worst code within about 1.3 degrees.

The same 20 samples through `benches/pair.sh summary` give the split of the per-code sigma:

| Figure | Value |
|---|---|
| sigma_rms_deg, per-code sigma over the 72 codes | 2.60 degrees |
| sigma_max_deg | 2.88 degrees (code 17) |
| tap_pair_sigma_rms_deg | 1.09 degrees |
| mux_sigma_rms_deg | 2.08 degrees |
| per_tap_sigma_rms_deg (tap pair and mux) | 2.43 degrees |
| common_sigma_rms_deg (restorer and buffer) | 1.99 degrees |
| per_tap_share | 0.88 |

The per-tap and common parts do not add in quadrature to the total (2.43 and 1.99 against 2.60),
because they are split at the mux output's mid-swing crossing. A mux input whose rise and fall
delays are mismatched changes the duty cycle it hands the restorer, which moves the mux part one way
and the common part the other. Every part is above the 0.7-degree budget on its own, the tap pairs
included, and the mux paths and the restorers' response to their duty cycle are the largest.

## The 300-sample make target

`make pair-sigma` runs the bench on 300 mismatch samples at tt (seeds 1 to 300, two at a time) and
then `benches/pair.sh summary` over their run folders. The summary prints a table of every code
(mean and sigma of the pair error, sigma of the tap pair, mux, per-tap and common parts) and these
figures:

| Figure | Meaning |
|---|---|
| sigma_max_deg, sigma_max_code | the largest per-code sigma and its code |
| sigma_rms_deg | per-code sigma, RMS over the 72 codes |
| tap_pair_sigma_rms_deg, mux_sigma_rms_deg | sigma of the tap pair part and of the mux part |
| per_tap_sigma_rms_deg | sigma of tap pair and mux together, the per-tap path |
| common_sigma_rms_deg | sigma of the restorer and buffer part |
| per_tap_share | per-tap variance over total variance |
| skew_mean_deg, skew_sigma_deg, skew_low_deg, skew_high_deg | the row's statistic over all samples |

At about 3.3 CPU minutes a sample (131 to 240 s over the 20 above) the full run needs about 16 CPU
hours, eight hours with two processes, so it is left to the make target. The samples of the row are
its first 20 seeds, and the table above is the make target's summary over those 20 (about
65 CPU minutes).
