# SAFIQ loop model

The model is an event-driven simulator of the whole PLL in C++17, built around the real control
logic. The SystemVerilog in `rtl/` is compiled by Verilator into a C++ library and clocked by the
model's reference edges, so band search, gain calibration and lock detection run as they will on
silicon, while the analog loop is reduced to the equations below. Every analog parameter comes from
a fit file that the model bench writes at each corner from transistor runs.

## How the loop is modelled

Events are reference edges, divided-clock (fb) edges, oscillator edges and the ends of pump pulses.
Between two events the pump current is constant, so the filter and regulator form a linear network
with a constant input, and we advance them with its exact state transition (the matrix exponential,
not a time step). Only the oscillator's phase is integrated numerically, because f(v) is a measured
curve. We take Simpson steps of at most 0.5 ns and a quarter of the regulator's and gate RC's time
constants, and find each oscillator edge inside a step from the parabola through its three points.

| Part | Model |
|---|---|
| PFD | Three-state detector. A reference edge sets up, an fb edge sets down, and both clear `pfd_reset_s` after the later of the two, so every pulse lasts at least that long. An edge that arrives during the reset is lost, as in the flops. |
| Pump | Up current and down current of the selected icp code. The offset charge is added as a current during the overlap of up and down, so the net charge at zero phase error is `pump_offset_c` at code 0. The pump has no compliance limit, so the benches check vctrl against the usable window instead. |
| Filter | R1 in series with C1, and the gate resistor in series with C2 (the regulator's gate capacitance), both from vctrl to ground. The pump drives vctrl. |
| Regulator | vosc follows the gate voltage across C2 through one pole at `ldo_pole_hz`. We carry vosc in vctrl units (vosc divided by `ldo_gain`), because the band curves are measured against DC vctrl and already hold the regulator's gain and drop. The rail moves vosc by `ldo_rail_gain` times the change of vdd from `vdd_v`. |
| Oscillator | The band's curve f(vctrl), linear between the measured points and extended along its end segments, never below zero. It stands still while en is low. |
| Divider | fb rises every N = 2M oscillator cycles and falls M cycles later, each `divider_delay_s` after its oscillator edge. A new M takes effect at the next fb rise. |
| div2 | Toggles on every oscillator edge, so the logic's ripple counter sees real edges at f_osc/2 in its own clock domain. That is about 12 events a reference cycle at 600 MHz. |
| Preset | While preset is asserted, C1 and C2 approach the selected tap with time constant `preset_tau_s` and the pump is off. The taps scale with vdd. |

The logic's outputs (en, cp_en, preset, psel, band, icp, msel) are applied to the analog state after
every evaluation. Register writes are put on the port at a falling reference edge and removed after
the next rising edge. A cold start holds rst_n low for two reference cycles, releases it at a falling
edge, and writes the divide register, while the sequencer is still in its start-up state. Every time
below counts from that release. The vctrl figures are the gate voltage across C2, which is vctrl
without the pump's ripple (vctrl itself jumps by Icp times R1 parallel with Rg during a pulse).

## Commands

`safiq_model FIT_FILE` runs a cold start at M = 4, 5 and 6 and prints the lock times, the phase
margins, and the jitter estimate when the fit file has the noise lines. It takes about 0.3 s of CPU.

| Figure | Meaning |
|---|---|
| `lock_time_us` | Worst cold-start lock time of 400, 500 and 600 MHz |
| `lock_time_400_us`, `_500_`, `_600_` | Each frequency's lock time, 80 us when it never locked |
| `locked_400`, `band_400`, `icp_400`, `cal_fail_400`, `vctrl_400_v` | What the logic ended with at 400 MHz (likewise for 500 and 600) |
| `phase_margin_deg` | Worst phase margin over M = 4, 5 and 6 |
| `phase_margin_m4_deg`, `_m5_`, `_m6_` | The worst margin for each divide ratio |
| `m4_lock_phase_margin_deg`, `m4_window_low_...`, `m4_window_high_...` | The margin for M = 4 at each Kvco, with `..._kvco_mhz_v` beside it (likewise for M = 5 and 6) |
| `crossover_mhz` | Unity-gain frequency of the worst case |
| `ring_l1mhz_dbc_hz` | Free-running ring phase noise at 1 MHz offset |
| `jitter_rms_ps` | Estimated integrated jitter at 600 MHz, 10 kHz to 25 MHz |
| `jitter_ring_ps`, `jitter_pump_ps`, `jitter_vosc_ps`, `jitter_r1_ps`, `jitter_bias_ps` | The terms of that estimate |
| `model_run_cpu_s` | CPU time of the model itself |

Lock means the lock flag is asserted and every PFD phase error (nearest fb rise minus the reference
rise) has stayed within 50 ps for the last 2 us. The lock time is the first reference edge from
which that holds to the end of the run. A run stops 10 us after lock or at 80 us.

The phase margin of each M is taken in the band and icp code that the logic chose in that cold
start, with the oscillator gain at the lock point and at both ends of the usable window (the slope
of the curve's segment there). The open loop is

G(s) = Icp Kvco Z(s) / (s N (1 + s Rg C2) (1 + s / wp)) x exp(-s T)

where Z is the filter impedance at vctrl, Icp the mean of the code's up and down currents, wp the
regulator pole and T the delay of half a reference period (sampling) plus `pfd_reset_s` and
`divider_delay_s`. The margin is read at the highest frequency where |G| crosses 1.

The jitter figure is an estimate, not a simulation. The ring term comes from the impulse sensitivity
function of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE
Journal of Solid-State Circuits, 1998). Gamma at each kick is the lasting phase shift times
`isf_qmax_c / isf_kick_c`, and for n nodes with white current noise S each

L(f) = n Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) x (1 + (Gamma_dc / Gamma_rms)^2 F / f)

with F the device's flicker corner. The pump and bias terms are their densities times the duty
`pfd_reset_s x ref_hz`, R1 contributes 4 k T R1 at `temp_c`, and the vosc term has its own flicker
corner. Each term is shaped by the closed loop at the 600 MHz lock point of the cold start (band,
icp and Kvco there) and integrated from 10 kHz to 25 MHz. The oscillator terms see 1/(1 + G), and
the others the path from their node to the output phase.

`safiq_model step FIT_FILE --band B --icp C --m M --step-s T --cycles K --freq-error-pct E` starts
in lock with the oscillator E percent fast of N x `ref_hz` (vctrl from the band's curve, every
capacitor at rest), delays the reference by T from the first reference edge on, and prints the PFD
error at each of the next K reference edges as `step_error_ps_1` to `step_error_ps_K`. The error
is fb minus reference, so a positive T gives about -T at the first edge. The controls are held,
so the logic takes no part. `step_start_vctrl_v` gives the starting vctrl.

## Fit file

A plain text file, one item a line. Blank lines are ignored and `#` starts a comment anywhere on a
line. Every number is a plain decimal or exponent form (`50e6`, `1.8`, `-3.5e-15`). SPICE suffixes
such as `50MEG` are refused. Units are SI, as the key names say. The last line must be `end`, so a
file cut short is caught wherever it was cut.

| Key | Fields | Meaning |
|---|---|---|
| `corner` | NAME | Corner name (one word) |
| `vdd_v` | V | Rail voltage of the fits |
| `temp_c` | T | Temperature of the fits |
| `ref_hz` | F | Reference frequency |
| `band` | B VCTRL_V FOSC_HZ | One point of band B (0 to 7) at DC vctrl, oscillator frequency (not divided). At least two points a band, three for the band chosen for 600 MHz. Within a band both vctrl and frequency must rise from point to point. |
| `icp` | CODE UP_A DOWN_A | Up and down current magnitudes of pump code 0 to 3 at the mid preset's vctrl. All four codes are required. |
| `pump_offset_c` | Q | Net charge into vctrl in a reference cycle at zero phase error, at icp code 0 (positive means up). It is used unchanged at every code. |
| `pfd_reset_s` | T | Width of each pump pulse at zero phase error |
| `divider_delay_s` | T | Delay from the oscillator edge to the fb edge |
| `r1_ohm` | R | R1 |
| `c1_f` | C | C1 |
| `gate_ohm` | R | Regulator gate resistor |
| `c2_f` | C | C2, the regulator's gate capacitance with the pass device |
| `ldo_pole_hz` | F | Pole from the gate voltage to vosc, with the rings' load |
| `ldo_gain` | G | d vosc / d vgate at DC |
| `ldo_rail_gain` | G | d vosc / d vdd at DC, from the same AC run |
| `preset_v` | TAP V | Tap voltage with the preset on, for TAP = `mid`, `high` and `low`, all three required |
| `preset_tau_s` | T | Time constant with which vctrl approaches the tap when the preset closes |
| `window_v` | LOW HIGH | Usable vctrl window of every band (quadrature holds and the pump is in its range) |

The noise lines are optional as a group. If any of them is present, all must be, and they are what
the jitter estimate reads (the model bench writes them at the slow corner only).

| Key | Fields | Meaning |
|---|---|---|
| `isf_kick_c` | Q | Charge of each small kick into ring node a0 |
| `isf_qmax_c` | Q | Swing charge of a ring node (node capacitance times vosc) |
| `isf_point` | X DPHI_RAD | Kick at fraction X of the cycle (0 to 1 from a0's rising edge, each X once) and the lasting output phase shift in radians (positive means advanced). 20 to 50 lines. |
| `ring_noise_a2_hz` | S F | Drain current noise density into one ring node at the cycle's bias points, white part S and flicker corner F in Hz |
| `ring_nodes` | N | Number of ring nodes with a noise source of that kind (12) |
| `noise_pump_a2_hz` | S | Pump output current noise density while the pulses are on |
| `noise_vosc_v2_hz` | S F | Regulator and bias noise at vosc, white part S and flicker corner F in Hz |
| `noise_bias_a2_hz` | S | Bias current noise, referred to the pump output while the pulses are on |

Every key other than `band`, `icp`, `preset_v` and `isf_point` appears exactly
once. The parser stops at the first fault with `FILE:LINE: message` and a non-zero exit. Faults
include an unknown key, a missing key, a repeated key, a field that is not a number, a wrong number
of fields, a value out of range, a band with fewer than two points and a missing `end`. The default
command needs all eight bands, and the step command only the band it is given.

A short example, with the bands and noise lines cut down:

```
corner ss
vdd_v 1.71
temp_c 125
ref_hz 50e6
band 2 1.18 3.7255e8
band 2 1.3184 5.931e8
band 2 1.51 8.1878e8
icp 0 3.2017e-5 3.1383e-5
...
window_v 1.18 1.51
end
```

## Logic bench

`safiq_logic_bench CASE_FILE` closes the logic around the model on the band curves of a fit file and
checks twelve scenarios. `benches/logic.sh` (sign-off bench `logic`) builds it, runs it on
`tests/cases/model/ss_curves.fit` (the model bench's fits at ss, written by `make ss-curves`), runs the Icarus reset test of `rtl/`, and prints `failures`,
`scenarios`, `unreachable_flagged`, `reset_unknown_outputs` and `logic_cpu_s`. Every failed check
counts in `failures`, and each one is listed again at the end as a `miss:` line with its figure.
`failures_in_reach` counts the failed checks except those of a case that asks for a lock beyond
band 0's top on its scaled curves (today the relock at 600 MHz).

| Scenario | What it does | Checks |
|---|---|---|
| R1 band reach | Curves scaled so that 600 MHz is 0.91, 0.98 and 1.09 of band 3's mid-preset frequency | lock, no cal_fail, vctrl inside the window |
| unreachable | Curves scaled so that 600 MHz is 15 % above band 0 at the high preset | cal_fail rises and locked never asserts, which sets `unreachable_flagged` |
| R7 fb at the reference edge | fb from a generator at -200, -50, 0, +50 and +200 ps with 20 ps rms of jitter (seeds 1 to 5), band forced | lock asserts and holds for 1000 windows |
| S5/F2 off frequency | fb 0.5 % and 1 % fast and slow (seeds 11 to 14), band forced, 300 windows | locked never asserts |
| F3 band gap | Curves scaled so that 600 MHz lies midway (geometric mean) between bands 3 and 4 at the mid preset | lock, no cal_fail, vctrl inside the window |
| S2 supply | Cold start at 1.89 V, then the rail falls to 1.71 V over 20 us | the flag holds, the phase settles, vctrl stays inside the window at 1.71 V |
| S6 gain count | Straight curves of 300 and 1000 MHz/V | lock, and at least 55 degrees of margin with the icp code the gain count chose |
| S1 phase steps | Phase code 0 to 30, 30 to 6, 6 to 66 and 66 to 6 (through the wrap) | sel_p always a single tap, one switch to the neighbouring tap at each of the six boundaries with t at the far end in the same cycle, one unit a cycle elsewhere, sel_n equal to sel_p, each code reached |
| relock | At 600 MHz, after lock the oscillator curves drop 25 % at once | the flag drops, a new search runs and finds a band without cal_fail, locked asserts again after it and the phase holds, and vctrl ends inside the window |
| relock_400 | The same at 400 MHz, where faster bands are left | the same |
| relock_cold | Lock at 400, 500 and 600 MHz on curves 1.2 times as fast (band 1's top at ss, 1.89 V, -40 C against ss), then back to the case file's curves | lock holds through the step while the band in use still reaches the target, otherwise the relock checks, and vctrl ends inside the window |
| lock time | Cold start at 400, 500 and 600 MHz | lock within 25 us, no cal_fail |

In the R7 and S5/F2 cases a generator replaces the oscillator and divider (fb and div2 at N times
its frequency), because they test the lock detector alone. The case file is the model bench's fit
at ss, written by `make ss-curves`, and it must be regenerated whenever a block that it fits changes.
The S2 case assumes the rail reaches the rings only through
`ldo_rail_gain`, the preset taps scale with vdd, and the window's top stays 0.2 V below vdd.

## Build and tests

`make -C model` builds `build/safiq_model` and `build/safiq_logic_bench`, with the logic verilated
from the file list of `make -C rtl files` (rebuilt whenever an RTL file changes).
`make -C model test` builds and runs the unit tests, which need no RTL. They print each check, end
with `N passed, N failed`, and exit non-zero on any failure.

| Test group | Known answer |
|---|---|
| Fit files | The stand-in case file reads back, and the garbled, truncated, missing-key, unknown-key, one-point-band and no-end files in `tests/cases/model/` each fail naming their line |
| Phase margin | atan(wc R1 C1) for C2 = 0, atan(wc R1 C1) - atan(wc R1 C1 C2 / (C1 + C2)) with C2 on vctrl, exactly 360 fc T less with a delay T, and 60 to 66 degrees for the planned loop |
| Jitter integration | A 1/f^2 profile through G = K (1 + s tau) / s^2 against A pi^2 / (K tau), -92 dBc/Hz at 1 MHz through the planned loop within 10 to 11.5 ps, and a sharp 1 MHz high-pass against its closed form (9.23 ps) |
| Filter | vctrl after a current step into (R1 + 1/sC1) parallel with (Rg + 1/sC2) against its closed form at six times, with and without the gate resistor, and the regulator pole and preset |
| Loop | A 1 ns phase step with a linear oscillator against the linearised loop (overshoot within 15 %, every edge within 10 % of the step), the drift of a 0.1 % fast oscillator, the charge of one pulse pair, the static error of an offset charge |
| Noise | Gamma rms and dc of a sine ISF, L(1 MHz) = -99.02 dBc/Hz for a hand case, the 1/f^3 lift, the R1 term |
| Worst picks and lock | Smallest and largest of unequal values in every position, the nearest-fb error, the 2 us lock rule |
