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
              |                 |
              +-- fb, div2 --> logic (band search, gain count, lock detect)
```

## Results

Every row of the specification, with its figure at tt, ss and ff and the run it comes from, is in
`doc/datasheet.md`, which `make datasheet` writes from the folders of one sign-off run (`signoff
run` on both configurations in `signoff/`) and must be run in the tree that made them, since it names
that tree's commit. The committed datasheet and plots come from `.ci/run` on a clean clone of commit
35ac8b8 (56.3 minutes on 8 cores, 370 CPU minutes with the faults' reruns, verdicts safiq OPEN and
safiq_rings OPEN). The same page holds the block figures, the band table, the phase codes and each
bench's CPU time. Every bench's time-out in `signoff/safiq.toml` and `signoff/safiq_rings.toml` is
2.5 times its longest wall time in the CI of commit 9258ad1 on the same host, spec runs and fault
reruns alike, rounded up to whole minutes (core 1283 s, loop 1056 s, the slowest pair sample 783 s).
A row that is not met stands in `signoff/pending` with its best figure and the attempts made, and
the design failures behind it are in `doc/failures.md`.

The rings (`safiq_rings`) are drawn by `layout/safiq_rings.py`. These runs simulate Magic's
capacitance extraction of them, with every other block as its schematic and estimated wire loads:

| Bench | Runs with the extracted rings |
|---|---|
| osc, bands, core, pair, start | the oscillator core with the top's output path: the pair restorers, buffers, corrector and divider loads |
| model, loop | the oscillator points and (at ss) the ISF kicks and ring noise of the block fits; the loop bench's open-loop, step and ripple runs on the whole transistor top |
| rings | the drawn rings alone, in their own configuration |

The loop's lock rows (lock_typical, lock_corners) come from its settling run, which has transistor
PFD, pump, filter, regulator and bias around a behavioural oscillator and dividers fitted at the
corner, so no cycle count can go wrong there. The transistor step run therefore has rows of its own
at every corner: every reference cycle counts N output cycles (tr_counts) and the error corrects in
the right sign (tr_sign). The block decks (mux, pfd, pump, ldo, dcc, pair_lvl) and the remaining block fits
(pump, filter and regulator, delays, block noise) have no rings in them.

## Bench decks against the last green run

The benches were moved onto one library in `benches/lib/` and cut in CPU time, and the decks that
they write were compared with those of the last green CI run. Where they differ:

| Bench | What its decks do differently | Figures |
|---|---|---|
| osc | The probe that only finds the time scale runs at a 20 ps step and hands band 0's middle its last full period, so no middle runs twice. A point whose a0 to b0 still drifts carries on in place to twice its settling instead of starting again, and a wrong period estimate reruns at the measured period with the same settling. The operating point skips its plain Newton attempt (`noopiter`), which failed on every run. The middles and the ends run as two decks side by side, the ends estimated from their own probe and the bands before them. The grid is judged on all twelve nodes, and each band's floor and ceiling are searched between its fixed points (Design failures, "Grid at the window's bottom at tt" and "Grid judged on two node pairs") | An end whose a0 to b0 drifted carries on or not depending on its step, which moves it by up to 0.7 MHz and 1.2 degrees. range_low now comes from the floors (315.3 MHz at tt, 418.2 before), range_high at ff from band 0's ceiling (1031 MHz, 1058 before) and band_overlap at ff from the ceilings (48.4 %, 51.1 before) |
| bands | New: every band at the middle preset, for the band search's order (row band_order) | |
| core | The oscillator points that find the band and vctrl run in one ngspice session. The code sweep runs in one ngspice session paused at every step, and each code is read once dat_p moves by less than 0.5 degrees over its window (Design failures, "Phase codes read before they settled"). The steps are a trace of the RTL decoder (`make -C rtl phase-trace`), which walks all 72 codes and crosses every boundary both ways, and the bench prints each crossing's excursion and the pulses lost, added or short at the data pins (row boundary_edges) | With the pair restorers in the top, the decoder's one-edge boundary and the lvt DAC switches, pi_dnl at tt reads 0.85 LSB (1.43 before), the regions 54.9 to 61.5 degrees, and no bad pulse at any corner (single-corner runs before the last CI) |
| pair | Rewritten for the pair restorers: in each sample the 72 codes with the corrector held, read at the pins, then the corrector closed at the worst code until its pair error and trim stop moving (`doc/pair_sigma.md`) | 20 samples at tt (seed 1) with the first trim range read -3.80 to +3.48 degrees (-23.6 to +18.3 with the single-ended restorers) at 9 to 14 CPU minutes a sample |
| model, loop (block fits) | Oscillator points carry on from a state saved by the same deck at the same vctrl and settle 2 ns after a band change; the loop finds its band by the logic's successive approximation at the middle preset instead of running all eight; the pump fit runs one code a deck at the pump deck's tolerance; the regulator is loaded with the running rings' mean current and the slope of the band's curve at the 600 MHz point; no phase per code is fitted, since the model reads none | Oscillator points up to 0.2 % slower at the window's top, because the cold points read before they had settled (Design failures, "Oscillator fit points read before they settled"); phase margin, lock time and jitter within 0.1 degree, 0.05 us and 0.01 ps |
| loop | The open-loop secant runs after the first carry on from the run before at their new vctrl, with R1 and the regulator's gate RC left to the operating point. The ripple is read 400 ns after its onset instead of 500, because the loop carries the PFD error to the ripple's own pattern within 300 ns at ss (about 150 ns at tt) and the read starts one ripple period later | lock_error_ps 19.4, 1.3 and 25.2 ps (19.2, 2.0 and 25.4 before) and model_error_pct within 2.3 points. supply_jitter reads 12.2, 8.8 and 23.6 ps (15.1, 9.6 and 17.0 before): at ff the windows that start 200 to 500 ns after the onset read 11.5 to 19.4 ps in one 700 ns run and show no settled pattern, so the ff read rests on the ss and tt onset only. ref_spur (a stretch row) moves by up to 7 dB, all below -59 dBc |
| rings | The same deck, written by the library | The same |
| mux | The ring stages have the rings' present sizes, the clock lane is the top's own `safiq_mux_clock`, and each lane's P and N muxes drive a pair restorer and its buffers, as in the top. The delays are read from 24 ns, once the restorers' input bias has settled (Design failures, "Mux fall spread at ss with the pair restorers") | With the mux's first grouping, the rise and fall spreads read 1.53 and 5.66 ps at tt, 2.16 and 8.43 at ss and 1.06 and 4.38 at ff (13.23 ps fall at ss before; `signoff sim` of the mux deck on the landed design, schematic), at about twice the CPU of the read from 6 ns |
| start | New as a row (start_forward): the core, bias, filter and regulator from vosc = 0, vctrl driven to the middle preset in 160 ns, at ss and ff at -40 C | a0 to b0 87.6 degrees at ss and 66.2 at ff, both forward, at 116 to 198 CPU s (`signoff sim` of the start bench on the V/R reference, schematic blocks and extracted rings) |
| pfd, pump, ldo | New figures for their rows (the charge rising through zero, the regulator's attenuation) | The same |


## Device bypass, the pair bench's fine hold and CI's cores

Three changes cut the CI's CPU time (Design failures, "CI past its cut-off on a slow host"). Each
figure below is a `signoff sim` run at tt on the present design (schematic blocks, extracted
rings), one bench at a time, against the same bench without the change:

| Change | Where | Figures |
|---|---|---|
| Device bypass (`.option bypass=1`): a device keeps its currents and charges while its terminal voltages stay within its tolerances of their last evaluation | the pair bench's held sweep, the mux deck | Mux deck: spreads 1.593 and 5.617 ps against 1.527 and 5.657 ps, 624 against 781 CPU s; at ss 2.170 and 8.283 ps against 2.16 and 8.43 ps and at ff 1.09 and 4.41 ps against 1.06 and 4.38 ps (CI of 3a8a9c8) |
| A fine code's read window starts at its step (2 cycles later before) | the pair bench's held sweep | With bypass and the next change, the nominal sample's held sweep ran 358 ring cycles against 492, its 72 held errors within 0.30 degree RMS (at most 0.75, mean -0.01) of the full evaluation's, the cycle-to-cycle spread being about 0.4 degree; the closed error read 0.142 degree at code 22 against 0.155 at code 21, and the sample took 498 against 872 CPU s |
| The two divide-by-2 stages left out | the pair bench's decks | They hang on the clock restorer's outputs, on the ideal vdd and behind its output stage, so neither the rings, vosc nor the data lane sees them |

Bypass stays out of every other bench, because there it moved what the bench reads: the filter's
preset taps, the loop's open-loop secant runs, the core's DNL and the osc bench at ff (Design
failures, "Device bypass in the benches that read small static changes"). `.ci/run` gives the loop
configuration every core and the rings' configuration one more job. The model bench runs its fits
that need no other side by side: the pump and delay fits beside the oscillator points, the window's
top and bottom chains of band points once band 0's top has run, and at ss the block noise beside
the ISF and the ring noise. The CI's time and CPU stand in the pending list's bench_cpu item.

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
wired to the band1 input (bands bench, band_order), C2 entered ten times too large (model bench,
phase_margin), an inverted compare in band search (logic bench, logic_in_reach) and a follower of
the rings drawn with source and drain swapped (LVS of `safiq_rings`, which finds the follower's two
tail nets merged with each other).

## Datasheet, crossings, the pair restorer and the duty corrector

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

The pair restorer (`spice/safiq_pair_lvl.spice`) brings a lane's P and N mux outputs up to vdd
through one differential stage with hysteresis, and the data lane's corrector
(`spice/safiq_dcc.spice`) senses the pins and trims the restorer's crossing until the pair sits at
180 degrees (`doc/dcc.md`). Rows of the project's own in `signoff/safiq.toml` hold the closed pair
error within 0.3 degree, no lost, extra or short edge through a coarse-step overlap, the duty error
within 2 % for 40 to 60 % in at 400 and 600 MHz, and the coupled nodes below vdd. The cells are
placed in the top, one restorer and one buffer pair a lane, and every bench that runs the core
copies that output path from the top, the pair bench without the two divide-by-2 stages. The buffer of the top's `div2` port, which feeds the logic's
gain counter from the divider's qb, is simulated in the loop bench's whole-top runs only.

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
| `make start` | The start bench on the filter's own preset for 1 us at ff and at slow and cold, and the order the rings settle in (outside CI; the sign-off's start_forward row drives vctrl up in 160 ns) |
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
| `benches/` | Sign-off benches: command benches (`osc.sh`, `bands.sh`, `core.sh`, `pair.sh`, `pll.sh` with the block fits `pll/fit_*.sh` and the loop runs `pll/loop.sh`, `start.sh`, `logic.sh`, `rings.sh`, `flow.sh`) on the shared library `lib/` (set-up, ngspice runs with one error check, deck heads and drivers, ring starts, the oscillator points of the osc and bands benches), and decks (`mux.sp`, `pfd.sp`, `pump.sp`, `ldo.sp`, `dcc.sp`, `pair_lvl.sp`) |
| `tests/` | Cases the project wrote (`cases/`) and the planted faults (`faults/`, each a patch applied to a copy) |
| `crossings/` | The crossings configuration and its report script |
| `datasheet/` | The datasheet's generator, template and plot scripts |
| `flow/` | The logic's design files for the OpenROAD flow: `config.mk`, the SDC and its hooks |
| `layout/` | The rings' layout script, the node-load sum and the picture writer |
| `tables/` | Sizing tables and the decks that make them |
| `signoff/` | The two sign-off configurations, the specification's locked limits and the open items |
| `doc/` | Design review (with its review deck `review/plan_filter.sp`), design failures, the rings' layout plan and node loads, the pair-skew analysis, the datasheet and plots |
