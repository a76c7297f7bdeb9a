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
Embedded Phase-Interpolator in 16nm FinFET", Sections III and IV.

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

Every figure below is from the schematic (no layout is drawn yet) at the typical corner unless it
says otherwise, and names the run that made it. The loop bench (`benches/loop.sh`, sign-off bench
`loop`) runs the whole PLL as transistors: it measures the oscillator to find the band and vctrl
for 600 MHz, presets them, offsets the reference by 1 ns and runs the loop with M = 6 and N = 12.

| Row | Limit | Result | Run |
|---|---|---|---|
| lock_typical (loop.lock_error_ps, tt) | at most 100 ps | 93 ps (last error 78 ps, every cycle counts 12) | loop bench, tt, schematic |
| power (loop.power_mw, tt) | at most 14 mW | 2.96 mW | loop bench, tt, schematic |
| lock_corners (loop.lock_error_ps) | at most 100 ps | 113 ps at ss (open) | loop bench, ss, schematic |
| every other row | | not measured yet | see `signoff/pending` |

| Loop bench figure at tt | Value |
|---|---|
| Band chosen, oscillator gain there | band 7, 866 MHz/V, pump code 0 (32 uA) |
| vctrl preset | 1.264 V (vctrl in lock 1.265 V) |
| a0 to c0 after the symmetric start | 180.1 degrees |
| a0 to b0 (b0 lags a0) | 121.2 degrees (90 planned; see the design failures) |
| CPU time of the whole bench | 41.6 minutes |

The loop bench takes longer than 30 minutes of CPU a corner, so the specification's two-run form
(a behavioural settling run and ten transistor cycles) will replace it. The 1 ns step settles with
a tail of about 700 ns that the R1 C1 zero sets, so the run needs 1.6 us after the step.
`doc/lock_tt.png` shows vctrl and vosc through the same tt run. The spikes on vctrl come from the pump's
pulses at each reference edge.

## Set-up and commands

The project needs ngspice-45, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), g++ and make,
and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
Until every row is met, the run ends SIGNOFF OPEN with the open items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | The transistor loop locking at the typical corner (`signoff sim signoff/safiq.toml loop --corner tt`), its figures, and `doc/lock_tt.png` |
| `make check` | Builds the measurements, runs their unit tests, then `signoff run signoff/safiq.toml` |
| `make test` | The test command: the measurement unit tests (they end with `N passed, N failed`) |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in `tables/` with ngspice |

`.ci/run` installs what the build uses, builds from source, runs `make test` and then the whole
`signoff run signoff/safiq.toml`, and prints the open items.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `safiq_top.spice`, which wires them |
| `benches/` | Block testbenches, the loop bench `loop.sh`, and `bringup/` with the behavioural stand-ins used only to close the loop the first time |
| `meas/` | C++ measurements (raw-file reader, edge timing, lock detection) and their tests |
| `tables/` | Sizing tables and the decks that make them |
| `signoff/` | The sign-off configuration, the specification's limits and the open items |
| `doc/` | Design review, design failures and plots |
