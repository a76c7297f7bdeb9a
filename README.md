# SAFIQ

SAFIQ is a clock PLL for the transmit side of a forwarded-clock chip-to-chip link on SKY130 at 1.8 V.
From a 50 MHz reference it makes 400, 500 or 600 MHz. The clock lane gets a complementary clock,
and the data lanes get a complementary pair that can be shifted against the clock lane in 72 steps
of 5 degrees a cycle.

The oscillator is four coupled three-stage rings (A to D) on their own supply, vosc, made by a
native NMOS follower from the loop-filter voltage. Voltage followers hold the rings 90 degrees
apart, so their twelve nodes lie 30 degrees apart. B and D are pulled early or late against A and C
by two follower groups whose current ratio comes from a 12-unit DAC (fine steps), and two 6-to-1
muxes pick the data-lane pair from the six B/D taps (coarse steps). The interpolator is therefore
built into the oscillator, as in Chen et al., "Voltage-Follower Coupling Quadrature Oscillator with
Embedded Phase-Interpolator in 16nm FinFET", Sections III and IV. Synthesisable control logic in
`rtl/` brings the loop up, picks the band and the pump current, detects lock and steps the phase.

```
 ref --> PFD --> CP --> LPF --vctrl--> LDO --vosc--+
          ^       ^ icp[1:0]                       v
          |      band[2:0] --> band bank --> RINGS A B C D + followers <-- DAC biases <-- fine t[11:0]
          |                                  A/C taps |          | B/D taps
          |                            clock muxes (fixed)    data muxes <-- sel_p/sel_n (retimed)
          |                                  |                     |
          |                            level restorers        level restorers
          |                               |       |                |
          +-- div 4/5/6 <-- TSPC div 2 <--+   clock buffers   data buffers --> 25 fF pins
```

## Results

The rings (`safiq_rings`) are drawn by `layout/safiq_rings.py` and every bench simulates Magic's
capacitance extraction of them; every other block is its schematic with estimated wire loads. Each
figure names its bench and was made by `signoff run signoff/safiq.toml` and `signoff run
signoff/safiq_rings.toml` in `.ci/run` on a clean clone of the design as committed, 2026-12-21. The
Source column says whether a figure comes from transistors with the extracted rings or from the C++
model fitted by that corner's transistor runs. A row marked open stands in
`signoff/pending` with its reason. Corners: tt 1.8 V 27 C, ss 1.71 V 125 C with high R and C, ff
1.89 V -40 C with low R and C.

| Row | Figure | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | at most 400 | 418.2 (open) | 278.6 | 374.7 | osc | transistors, extracted rings |
| range_high | osc.fmax_mhz | at least 600 | 901.2 | 686.5 | 1057.6 | osc | transistors, extracted rings |
| band_overlap | osc.overlap_min_pct | at least 3 | 10.8 | 9.4 | 51.1 | osc | transistors, extracted rings |
| quadrature | osc.quadrature_error_deg | at most 5 | 3.06 | 3.00 | 2.61 | osc | transistors, extracted rings |
| pi_monotonic | core.pi_monotonic | 1 | 1 | 1 | 1 | core | transistors, extracted rings |
| pi_dnl | core.pi_dnl_lsb | at most 1 | 1.94 (open) | 3.65 (open) | 1.14 (open) | core | transistors, extracted rings |
| pi_inl | core.pi_inl_lsb | at most 2.5 | 1.64 | 2.49 | 1.70 | core | transistors, extracted rings |
| pair_skew | pair.skew_deg, 20 samples, mean +/- 3 sigma | -4 to 4 | -23.6 to 18.3 (open; mean -2.63, sigma 6.98; out of reach by device area, three repairs recorded) | | | pair | transistors, extracted rings |
| lock_typical | loop.lock_error_ps | at most 100 | 19.2 | | | loop | transistors, extracted rings |
| lock_corners | loop.lock_error_ps | at most 100 | 19.2 | 2.0 | 25.4 | loop | transistors, extracted rings |
| supply_jitter | loop.supply_jitter_pp_ps | at most 40 | 15.1 | 9.6 | 17.0 | loop | transistors, extracted rings |
| power | loop.power_mw | at most 14 | 5.12 | | | loop | transistors, extracted rings |
| model_agreement | loop.model_error_pct | at most 20 | 4.6 | 3.0 | 6.8 | loop | model against transistors |
| ref_spur (stretch) | loop.ref_spur_dbc | at most -35 | -72.0 | -71.4 | -66.8 | loop | transistors, extracted rings |
| phase_margin | model.phase_margin_deg | at least 55 | 60.1 | 59.2 | 60.3 | model | model |
| lock_time | model.lock_time_us | at most 25 | 21.6 | 23.1 | 21.6 | model | model |
| jitter | model.jitter_rms_ps (estimate) | at most 12 | | 9.73 | | model | model |
| jitter_stretch (stretch) | model.jitter_rms_ps (estimate) | at most 9 | | 9.7 (missed) | | model | model |
| logic_bench | logic.failures | 0 | 1 (open) | | | logic | RTL around the model |
| logic_scenarios | logic.scenarios | at least 6 | 11 | | | logic | RTL around the model |
| calibration_flag | logic.unreachable_flagged | 1 | 1 | | | logic | RTL around the model |
| reset_unknowns | logic.reset_unknown_outputs | 0 | 0 | | | logic | RTL (Icarus) |
| flow_setup | flow.setup_slack_ns | at least 0 | 0.221 | | | flow | routed logic, slow and fast Liberty |
| flow_hold | flow.hold_slack_ns | at least 0 | 0.115 | | | flow | routed logic, slow and fast Liberty |
| flow_derate | flow.derate_pct | at least 5 | 5.00 | | | flow | routed logic, slow and fast Liberty |
| flow_violations | flow.route_violations | 0 | 0 | | | flow | routed logic |
| dcc_duty (project row) | dcc.duty_error_pct | at most 2 | 0.40 | 0.55 | 0.54 | dcc | schematic |
| dcc_swing (project row) | dcc.x_headroom_mv | at least 0 | 253 | 169 | 319 | dcc | schematic |
| rings_order (safiq_rings) | rings.phase_error_deg | at most 10 | 9.27 | 9.43 | 9.90 | rings | transistors, extracted rings |

The logic rows run without corners (RTL around the model on the ss curves of the extracted rings,
and the Icarus reset test). The jitter estimate at ss is the root sum of the rings (9.3 ps, from
charge kicks, the rings at -93.9 dBc/Hz at 1 MHz), R1 (2.0 ps), vosc (1.4 ps), bias (1.1 ps) and
pump (0.7 ps) through the loop's transfer. The logic bench's one miss is its relock scenario at
600 MHz: after the oscillator drops by 25 % in lock, 600 MHz lies beyond band 0 at ss, so the new
search raises cal_fail instead of locking. The same relock at 400 MHz locks again. range_low is open at tt because the B/D nodes run 10 to 11 degrees late
at the window's bottom there, so the osc bench counts band 7 only from its middle. The flow rows come
from one run of the stock OpenROAD flow, which times the routed logic at the kit's slow and fast
Liberty corners itself (`rtl/README.md`, Flow).

Block figures from the deck benches (schematic blocks, no rings in them), the core bench and the
loop bench (both with the extracted rings). The decks have no rows, so CI does not run them; their
figures come from `signoff sim signoff/safiq.toml DECK --corner C` on the cells as committed:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Mux input-to-input spread, rise / fall (ps, at most 12) | 1.8 / 5.9 | 2.6 / 8.9 | 1.1 / 4.6 | mux |
| PFD reset pulse (ps, 150 to 250 planned) | 199.4 | 239.1 | 160.6 | pfd |
| PFD net charge at zero phase error (fC) | 0.43 | 0.16 | 0.72 | pfd |
| Pump up/down mismatch, worst over the window (%) | 2.34 | 2.23 | 2.21 | pump |
| Pump static offset, worst over the window (ps) | 14.2 | 11.7 | 18.5 | pump |
| Pump release step on vctrl, worst over the window (mV) | 0.25 | 0.23 | 0.26 | pump |
| Regulator rejection at 10 MHz, mid / top of the window (dB) | -34.1 / -29.5 | -30.8 / -26.7 | -40.8 / -35.8 | ldo |
| Filter preset settling, slowest tap (ns) | 766 | 793 | 627 | ldo |
| Static phase offset in lock (ps, at most 30) | 19.0 | 1.6 | -16.9 | loop |
| a0 to b0 at mid code in the core bench (degrees) | 90.6 | 92.2 | 84.9 | core |
| Coarse region span (degrees, 58 to 62 planned) | 50.5 to 53.8 | 41.3 to 45.0 | 55.1 to 56.9 | core |
| Band chosen for 600 MHz (core bench) | 2 | 0 | 7 | core |

Each band of the extracted oscillator at the window's bottom (0.6 vdd), middle preset (0.78 vdd) and
top (vdd - 0.2 V) of vctrl, from the osc bench, and its mean gain over the window:

| Band | tt: bottom / middle / top (MHz), gain (MHz/V) | ss | ff |
|---|---|---|---|
| 0 | 437 / 739 / 901, 893 | 352 / 572 / 686, 690 | 643 / 1058 / 1286, 1155 |
| 1 | 395 / 674 / 824, 825 | 314 / 514 / 619, 630 | 592 / 979 / 1194, 1082 |
| 2 | 354 / 609 / 747, 755 | 279 / 459 / 555, 571 | 537 / 895 / 1094, 1002 |
| 3 | 326 / 564 / 693, 706 | 254 / 420 / 509, 527 | 500 / 838 / 1027, 946 |
| 4 | 292 / 509 / 629, 648 | 227 / 378 / 460, 480 | 450 / 762 / 935, 873 |
| 5 | 273 / 477 / 591, 612 | 210 / 351 / 427, 448 | 424 / 721 / 886, 831 |
| 6 | 252 / 443 / 550, 572 | 194 / 324 / 395, 416 | 395 / 675 / 830, 783 |
| 7 | 238 / 418 / 520, 543 | 182 / 304 / 371, 391 | 375 / 644 / 792, 750 |

CPU time of each bench a corner in the same run (seconds, tt, ss and ff): osc 752, 693 and 643;
core 673, 546 and 758; model 382, 802 and 801; loop 1441, 1184 and 1852 (24.0, 19.7 and 30.9
minutes, over the 25 planned at ff); pair 157 to 284 a sample at tt; flow 598 once; logic about 2;
rings 61, 61 and 59 (its own configuration, run beside). These are higher than in an earlier CI on
the same rings (osc 442 to 506, loop 1008 to 1660), since the flow bench now runs beside the others;
the overruns stand in `signoff/pending`.

`doc/lock_tt.png` shows the loop bench at tt: the settling run's PFD error after the 1 ns reference
offset, and the ten transistor cycles after the reference step beside the model's. `make lock` runs
the bench and draws it; the committed picture was drawn by the same plot script
(`benches/lock_plot.gp`) from the loop folder of the run above.

## Layout

![The drawn rings](doc/safiq_rings.png)

`layout/safiq_rings.py` draws the four rings, their followers, the cross-coupled and the mode
inverters from `spice/safiq_rings.spice` with gdstk: 47.6 by 107.7 um, 5167 um2 by the sign-off's
count. Each NMOS/PMOS twin is one inverter-like column, half of them above and half below a node
channel of twelve met2 tracks with a shield each side, and the tails sit in rows of their own
beyond (`doc/rings_floorplan.md`). `signoff run signoff/safiq_rings.toml` passes Magic's and the
kit's KLayout DRC and netgen LVS on it, and both configurations simulate Magic's capacitance
extraction of it in every bench. The extraction puts 28.9 to 34.7 fF of wiring on each ring node,
against 18 fF estimated before drawing. The picture is made by `make picture` from the GDS.

Four planted faults, each a patch applied to a copy, must each fail a check: the band bank's bit 2
wired to the band1 input (osc bench, band_overlap), C2 entered ten times too large (model bench,
phase_margin), an inverted compare in band search (model bench, lock_time) and a follower of the
rings drawn with source and drain swapped (LVS of `safiq_rings`, which finds the follower's two tail
nets merged with each other).

## Datasheet, crossings and the duty-cycle corrector

`doc/datasheet.md` holds the pins, the modes (free-running bands, the PLL at 400, 500 and 600 MHz,
the phase codes), every row's figure at each corner with the run it comes from, and plots of the
tuning curves, the lock transient, the phase noise by source, a coarse phase step and the layout.
`make datasheet` writes it and its plots from a sign-off run's folders; the committed one comes from
the CI run named above.

`doc/crossings.md` records each block's shortest bench at four crossings of the specification's
ranges (slow and cold, fast and hot at low supply, and the passives against the transistors at
both ends), and the oscillator at the other end of supply and temperature for each process, which
shows whether a band chosen at one condition holds its target at the others. `make crossings` runs
them outside CI. What failed there stands in `signoff/pending`.

The data-lane duty-cycle corrector (`spice/safiq_dcc.spice`, `doc/dcc.md`) slices a ramp of its
input against a level that an integrator moves until its output's average and its inverse's agree.
Its own rows in `signoff/safiq.toml` hold the duty error within 2 % for 40 to 60 % in at 400 and
600 MHz, and its AC-coupled node below vdd. It is judged alone and not yet placed in the top level.

## Set-up and commands

The project needs ngspice-45, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), g++, make,
Verilator, Icarus Verilog and Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) and jq for the flow bench, Python 3 with gdstk (for the layout), gnuplot
for the datasheet's plots, and the sign-off tool `signoff`, which runs Magic, netgen and KLayout on
the layout and judges what the project builds. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every row
is met, the run ends SIGNOFF OPEN with the open items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | The test command: the measurement, logic and model unit tests |
| `make check` | `make test`, then `signoff run` on both configurations in `signoff/` |
| `make lock` | The loop bench at tt (`signoff sim signoff/safiq.toml loop --corner tt`) and the lock-transient plot |
| `make flow` | The logic through the stock OpenROAD flow (`signoff sim signoff/safiq.toml flow`), with its slack, derate and route figures |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from a sign-off run's folders (`SIGNOFF_OUT`, default `build/signoff`) |
| `make crossings` | Each block's shortest bench at the crossings and the oscillator at the band-drift corners (outside CI), tables in `doc/crossings_table.md` |
| `make pair-sigma` | The pair bench on 300 mismatch samples at tt, with the sigma and its split (outside CI, about 15 CPU hours) |
| `make layout` | Draws the rings into `build/gds/safiq_rings.gds` (part of `make all`) |
| `make node-loads` | Extracts the rings with `signoff extract` and prints each ring node's wiring load |
| `make picture` | Writes `doc/safiq_rings.png` from the GDS with KLayout (`$PYTHON_EXE` must import klayout) |
| `make ss-curves` | Regenerates `tests/cases/model/ss_curves.fit`, the logic bench's curves, from the model bench at ss |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in `tables/` with ngspice |
| `make -C rtl lint synth` | Verilator lint of the logic, and a Yosys synthesis onto sky130_fd_sc_hd |

`.ci/run` checks for the tools, builds from source, runs `make test` and then `signoff run` on every
configuration in `signoff/` (side by side), and prints the open items.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `safiq_top.spice`, which wires them |
| `rtl/` | The control logic in SystemVerilog, its Icarus tests and the reset test (`rtl/README.md`) |
| `model/` | The C++ loop model around the Verilated logic, the logic bench and their tests (`model/README.md`) |
| `meas/` | C++ measurements (raw-file reader, edge timing, lock, linearity, jitter, spurs) and their tests |
| `benches/` | Sign-off benches: command benches (`osc.sh`, `core.sh`, `pair.sh`, `pll.sh` with `pll/`, `logic.sh`, `rings.sh`, `flow.sh`) and decks (`mux.sp`, `pfd.sp`, `pump.sp`, `ldo.sp`) |
| `tests/` | Cases the project wrote (`cases/`) and the planted faults (`faults/`, each a patch applied to a copy) |
| `crossings/` | The crossings configuration and its report script |
| `datasheet/` | The datasheet's generator, template and plot scripts |
| `flow/` | The logic's design files for the OpenROAD flow: `config.mk`, the SDC and its hooks |
| `layout/` | The rings' layout script, the node-load sum and the picture writer |
| `tables/` | Sizing tables and the decks that make them |
| `signoff/` | The two sign-off configurations, the specification's locked limits and the open items |
| `doc/` | Design review, design failures, the rings' layout plan and node loads, the pair-skew analysis and plots |
