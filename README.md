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
figure names its bench and was made by `signoff sim signoff/safiq.toml BENCH --corner C` (the rings
row by the `safiq_rings` configuration) on the design as committed, one run a bench and corner,
2026-12-21. The Source column says whether a figure comes from transistors with the extracted rings
or from the C++ model fitted by that corner's transistor runs. A row marked open stands in
`signoff/pending` with its reason. Corners: tt 1.8 V 27 C, ss 1.71 V 125 C with high R and C, ff
1.89 V -40 C with low R and C.

| Row | Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | at most 400 | 222.8 | 169.9 | 336.1 | osc |
| range_high | osc.fmax_mhz | at least 600 | 917.1 | 697.7 | 1040.1 | osc |
| band_overlap | osc.overlap_min_pct | at least 3 | 85.5 | 71.1 | 52.1 | osc |
| quadrature | osc.quadrature_error_deg | at most 5 | 0.016 | 0.019 | 0.016 | osc |
| pi_monotonic | core.pi_monotonic | 1 | 1 | 1 | 1 | core |
| pi_dnl | core.pi_dnl_lsb | at most 1 | 2.01 (open) | 2.98 (open) | 2.09 (open) | core |
| pi_inl | core.pi_inl_lsb | at most 2.5 | 1.44 | 1.64 | 1.92 | core |
| pair_skew | pair.skew_deg, 20 samples, mean +/- 3 sigma | -4 to 4 | -15.0 to 17.1 (open; mean 1.05, sigma 5.36) | | | pair |
| lock_typical | loop.lock_error_ps | at most 100 | 5.5 | | | loop |
| lock_corners | loop.lock_error_ps | at most 100 | 5.5 | 24.1 | 7.2 | loop |
| supply_jitter | loop.supply_jitter_pp_ps | at most 40 | 14.4 | 10.6 | 9.0 | loop |
| power | loop.power_mw | at most 14 | 4.91 | | | loop |
| model_agreement | loop.model_error_pct | at most 20 | 4.1 | 4.3 | 7.6 | loop |
| ref_spur (stretch) | loop.ref_spur_dbc | at most -35 | -71.0 | -86.5 | -62.2 | loop |
| phase_margin | model.phase_margin_deg | at least 55 | 60.8 | 60.0 | 60.8 | model |
| lock_time | model.lock_time_us | at most 25 | 21.6 | 23.1 | 21.6 | model |
| jitter | model.jitter_rms_ps (estimate) | at most 12 | | 9.8 | | model |
| jitter_stretch (stretch) | model.jitter_rms_ps (estimate) | at most 9 | | 9.8 (missed) | | model |
| logic_bench | logic.failures | 0 | 1 (open) | | | logic |
| logic_scenarios | logic.scenarios | at least 6 | 10 | | | logic |
| calibration_flag | logic.unreachable_flagged | 1 | 1 | | | logic |
| reset_unknowns | logic.reset_unknown_outputs | 0 | 0 | | | logic |
| flow_setup, flow_hold, flow_derate, flow_violations | flow.* | | not built (open) | | | flow |
| rings_order (safiq_rings) | rings.phase_error_deg | at most 10 | 7.07 | 9.01 | 7.56 | rings |

The logic rows run without corners (RTL around the model on the ss curves, and the Icarus reset
test). The jitter estimate at ss is the root sum of the rings (9.4 ps, from charge kicks, the rings
at -93.8 dBc/Hz at 1 MHz), R1 (2.0 ps), vosc (1.4 ps), bias (1.1 ps) and pump (0.7 ps) through the
loop's transfer. The logic bench's one miss is its relock scenario: after the oscillator drops by
25 % in lock, 600 MHz lies beyond band 0 at ss, so the new search raises cal_fail instead of locking.

Block figures from the deck benches and the loop bench:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Mux input-to-input spread, rise / fall (ps, at most 12) | 1.8 / 5.9 | 2.6 / 8.9 | 1.1 / 4.6 | mux |
| PFD reset pulse (ps, 150 to 250 planned) | 191.5 | 249.3 | 149.7 | pfd |
| PFD net charge at zero phase error (fC) | 0.45 | 0.21 | 0.78 | pfd |
| Pump up/down mismatch, worst over the window (%) | 4.29 | 6.89 (open) | 5.46 (open) | pump |
| Pump static offset, worst over the window (ps) | 18.1 | 14.3 | 24.5 | pump |
| Regulator rejection at 10 MHz, mid / top of the window (dB) | -34.1 / -29.5 | -30.8 / -26.7 | -40.8 / -35.8 | ldo |
| Filter preset settling, slowest tap (ns) | 766 | 793 | 627 | ldo |
| Static phase offset in lock (ps, at most 30) | 4.9 | 22.8 | -7.2 | loop |
| a0 to b0 at mid code in the core bench (degrees) | 88.9 | 94.6 | 79.0 | core |
| Coarse region span (degrees, 58 to 62 planned) | 49.3 to 51.6 | 44.1 to 45.0 | 48.6 to 49.8 | core |

CPU time of each bench a corner (seconds): osc 610, 598 and 671; core 687, 574 and 777; model 352,
730 and 649; loop 1571, 1223 and 1825 (26.2, 20.4 and 30.4 minutes, over the 25 planned at tt and ff); pair 165 to 235 a sample at tt; rings 35, 34 and 34; logic about 2.

`doc/lock_tt.png` (made by `make lock`) shows the loop bench at tt: the settling run's PFD error
after the 1 ns reference offset, and the ten transistor cycles after the reference step beside the
model's.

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

## Set-up and commands

The project needs ngspice-45, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), g++, make,
Verilator, Icarus Verilog and Yosys, Python 3 with gdstk (for the layout), and the sign-off tool
`signoff`, which runs Magic, netgen and KLayout on the layout and judges what the
project builds. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every row
is met, the run ends SIGNOFF OPEN with the open items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | The test command: the measurement, logic and model unit tests |
| `make check` | `make test`, then `signoff run` on both configurations in `signoff/` |
| `make lock` | The loop bench at tt (`signoff sim signoff/safiq.toml loop --corner tt`) and the lock-transient plot |
| `make pair-sigma` | The pair bench on 300 mismatch samples at tt, with the sigma and its split (outside CI, about 15 CPU hours) |
| `make layout` | Draws the rings into `build/gds/safiq_rings.gds` (part of `make all`) |
| `make node-loads` | Extracts the rings with `signoff extract` and prints each ring node's wiring load |
| `make picture` | Writes `doc/safiq_rings.png` from the GDS with KLayout (`$PYTHON_EXE` must import klayout) |
| `make ss-curves` | Regenerates `tests/cases/model/ss_curves.fit`, the logic bench's curves, from the model bench at ss |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in `tables/` with ngspice |
| `make -C rtl lint synth` | Verilator lint of the logic, and a Yosys synthesis onto sky130_fd_sc_hd |

`.ci/run` checks for the tools, builds from source, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints the open items.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `safiq_top.spice`, which wires them |
| `rtl/` | The control logic in SystemVerilog, its Icarus tests and the reset test (`rtl/README.md`) |
| `model/` | The C++ loop model around the Verilated logic, the logic bench and their tests (`model/README.md`) |
| `meas/` | C++ measurements (raw-file reader, edge timing, lock, linearity, jitter, spurs) and their tests |
| `benches/` | Sign-off benches: command benches (`osc.sh`, `core.sh`, `pair.sh`, `pll.sh` with `pll/`, `logic.sh`, `rings.sh`) and decks (`mux.sp`, `pfd.sp`, `pump.sp`, `ldo.sp`) |
| `tests/` | Cases the project wrote (`cases/`) and the planted faults (`faults/`, each a patch applied to a copy) |
| `layout/` | The rings' layout script, the node-load sum and the picture writer |
| `tables/` | Sizing tables and the decks that make them |
| `signoff/` | The two sign-off configurations, the specification's locked limits and the open items |
| `doc/` | Design review, design failures, the rings' layout plan and node loads, the pair-skew analysis and plots |
