# Measurements

`safiq_meas` reads ngspice raw files (binary or ASCII) and prints one `name = value` line per
figure on stdout, so a bench can pass its output straight to sign-off. Every edge-based command
shares one edge finder. It finds threshold crossings with linear interpolation between samples and
a hysteresis band of 5 % of the swing. The threshold is the midpoint of the waveform's minimum and
maximum over the window unless `--threshold` is given. Anything the tool cannot measure (a missing
file or node, a cut or garbled raw file, a window outside the run, too few edges) is an error on
stderr with a non-zero exit and nothing on stdout.

Build with `make -C meas`; the binary is `meas/build/safiq_meas`. `safiq_meas help` prints the
full usage.

## Commands and figures

| Command | Figures | Unit |
|---|---|---|
| `freq FILE NODE --from T0 --to T1` | `freq_hz`, `duty_pct` | Hz, % |
| `phase FILE A B --from T0 --to T1` | `phase_deg` (B after A, 0 to 360) | degrees |
| `edges FILE NODE --from T0 --to T1 [--falling]` | one `edge` line per edge | s |
| `average FILE VECTOR --from T0 --to T1` | `average` | as the vector |
| `lock FILE --ref R --fb F --out O --n N [--cycles K]` | `lock_error_ps`, `bad_counts`, `last_error_ps`, `settle_time_us` | ps, count, ps, us |
| `inl FILE.txt [--lsb DEG] [--codes 72] [--region 12]` | `pi_monotonic`, `pi_dnl_lsb`, `pi_dnl_code`, `pi_inl_lsb`, `pi_inl_code`, `span_deg_0` to `span_deg_5`, `boundary_step_deg_0` to `boundary_step_deg_5` | 1/0, LSB, code, LSB, code, degrees, degrees |
| `jitter FILE NODE --from T0 --to T1 [--period T \| --ref R --n N]` | `jitter_pp_ps`, `jitter_rms_ps`, `edges` | ps, ps, count |
| `spur FILE NODE --from T0 --to T1 --fundamental HZ --offset HZ [--method edges\|dft]` | `spur_dbc`, `spur_lower_dbc`, `spur_upper_dbc` | dBc |

`lock`, `inl`, `jitter` and `spur` take `--name-prefix P`, which is put in front of every figure
name (for example `--name-prefix core_` gives `core_pi_dnl_lsb`).

## Interpolator linearity

The input is a text file with one `CODE PHASE_DEG` line per code, in any order, where the phase is
the data lane's phase against the clock lane. Blank lines and lines starting with `#` are skipped.
Every code from 0 to 71 must appear exactly once, and the file must end with a newline, because a
file cut inside its last number would otherwise still parse.

We unwrap the phase from code 0, taking each step into the nearest half cycle, and the wrap from
code 71 back to code 0 is taken one cycle up. It counts as the 72nd step. The figures are:

- `pi_monotonic` is 1 when all 72 steps are positive.
- `pi_dnl_lsb` is the largest |step / LSB - 1|, and `pi_dnl_code` the code the step leaves.
- `pi_inl_lsb` is the largest |INL| against a line of slope 1 LSB through the mean of the phases,
  so no endpoint is forced to zero.
- `span_deg_C` is region C's fine slope times 12, that is (phase of code 12C+11 - phase of code
  12C) x 12/11. The boundary step is left out, because the coarse taps alone would make every
  region look 60 degrees wide.
- `boundary_step_deg_C` is the step from code 12C+11 to code 12(C+1), so `boundary_step_deg_5` is
  the wrap.

The LSB is 360/codes (5 degrees) unless `--lsb` is given.

## Jitter

`jitter` numbers NODE's rising edges in order and takes each one's deviation from an ideal clock,
with the mean removed. The ideal clock is one of these:

- the best-fit line of edge time against edge number (the default),
- a clock of the period given by `--period`,
- the rising edges of `--ref`, each interval split into N equal parts by `--n`.

A missing or extra edge shows up as a full period of deviation. For a locked loop we use `--ref`
or `--period`, because over only a few modulation periods the free line takes part of the
modulation with it. On a sine over two whole periods it reads the peak to peak up to 12 % high,
depending on the sine's phase. For the supply-induced jitter the window is the two ripple periods
(200 ns at 10 MHz) after the onset window, for example:

```
safiq_meas jitter run.raw xtop.out --ref xtop.ref --n 12 --from 2.2u --to 2.4u --name-prefix supply_
```

## Spurs

The default `edges` method fits the rising-edge deviation with a line and every harmonic of the
offset below half the fundamental. It then takes narrow-band PM from the first harmonic, so both
sidebands read 20 log10(beta/2), with beta = 2 pi x fundamental x deviation amplitude. Edges carry
no amplitude modulation, and the edges must be one fundamental period apart (within 50 %).

The `dft` method takes a 4-term Blackman-Harris windowed Fourier transform of the waveform over
the window. It is integrated exactly over the piecewise-linear samples, so the uneven time steps
need no resampling. It gives the two sidebands separately and sees amplitude modulation too. The
window must hold at least 5 periods of the offset to keep the carrier's main lobe off the
sidebands. `spur_dbc` is the larger sideband in both methods.

## Tests

`make -C meas test` builds the tool and the unit tests and ends with `N passed, N failed`. The
tests use synthetic waveforms with known answers: edges placed at known times, written into raw
files on uneven time steps, and code tables with known bows, steps and spans. Every case with
unequal values is run in both orders. Cut and garbled raw and code files, and missing nodes, must
fail. One test runs ngspice on `tests/cases/meas/rc_step.sp`.
