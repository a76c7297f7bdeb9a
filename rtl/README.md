# SAFIQ control logic

The logic runs on the 50 MHz reference (`ref_clk`) and drives every analog control of the PLL. After
reset it brings up the bias and regulator with the loop filter preset, picks a band by counting the
divided clock, measures the oscillator gain to choose the pump current, releases the loop and then
watches for lock. It also holds the registers and steps the phase interpolator. The top is
`safiq_ctrl`, and `make files` lists the sources in compile order.

Two counters live outside the reference domain. The divided clock `fb` is asynchronous until lock,
so its count is kept in Gray code in the `fb` domain and sampled through two flops on the falling edge
of `ref_clk`, 10 ns away from the rising edge that the loop aligns. The divide-by-2 output `div2`
feeds a ripple counter whose enable is synchronised into the `div2` domain. We stop it and wait four
reference cycles before reading it, so it is read as a static value. For timing, `fb`, `div2` and
the ripple stages are asynchronous to `ref_clk`, and the falling-edge sampling flops give the
reference domain a half-cycle path (10 ns) through the Gray decode.

## Sequencer

The state is readable in register 4, bits 7 to 4.

| Code | State | en | preset | cp_en | Leaves when |
|---|---|---|---|---|---|
| 0 | OFF | 0 | 0 | 0 | run is set |
| 1 | START | 1 | 1 | 0 | 50 cycles (1 us) have passed |
| 2 | SEARCH | 1 | 1 | 0 | the band search is done |
| 3 | RELEASE | 1 | 0 | 1 | 200 cycles (4 us) have passed |
| 4 | ACQUIRE | 1 | 0 | 1 | lock is detected, or 1024 cycles pass without it |
| 5 | LOCKED | 1 | 0 | 1 | lock is lost |
| 6 | FAIL | 1 | 1 | 0 | run is cleared |

`psel` is at the mid tap except while the search counts at the low or high tap, so the loop is
released from the mid preset. With force set, START goes straight to RELEASE with the band and icp
of register 2. After a loss of lock, or an ACQUIRE that times out, the sequencer goes back to START
and searches again when relock is set and force is not. Otherwise it stays on the same band and
waits for lock again. A search that fails holds the filter preset and raises `cal_fail` until run is
cleared, because releasing a loop that cannot reach its target would only rail vctrl. Clearing run
from any state returns the sequencer to OFF, with en, preset and cp_en low. It does not stop the
oscillator, because the regulator has no enable and vctrl holds on the filter. While the rings are
stopped, the pair restorers toggle the outputs by themselves.

A cold start takes 1078 reference cycles (21.6 us) from reset to `locked` in the Icarus smoke
test, when the loop settles within the release time.

| State | Cycles | Time | Contents |
|---|---|---|---|
| START | 50 | 1.0 us | bias, regulator and preset up |
| SEARCH | 570 | 11.4 us | three counts at the mid tap with 8 cycles of settling each, then the chosen band at the low, high and mid taps with 48 cycles of settling each |
| RELEASE | 200 | 4.0 us | loop settling |
| ACQUIRE | 258 | 5.2 us | eight quiet windows |

When every band but band 0 reads slow, band 0 is counted as well, which adds 74 cycles (1.5 us).

## Band search

Each count opens a 64-cycle window on the divided clock. With N = 2M the divided clock runs at the
reference frequency when the output is right, so the target is 64 counts for every divide ratio.
Band 0 is the fastest and band 7 the slowest.

1. A 3-bit successive approximation at the mid tap starts at band 4. A band that counts 64 or more
   keeps its bit set, so the search ends on the slowest band B that is still at or above the
   target. Band B + 1, just below the target, has always been counted on the way.
2. We keep whichever of B and B + 1 counts nearer to 64, and B on a tie. When even band 1 is slow,
   band 0 is counted and compared with band 1. When band 7 is still fast, band 7 is kept.
3. The chosen band is counted at the low tap (about 0.70 vdd) and the high tap (0.86 vdd). The search
   fails only if the target lies outside that reach, that is, if the low count is above 64 or the high
   count is below 64.
4. The div2 counter runs in the high and mid windows, and their difference sets icp.

Changing band settles in 8 cycles and changing the tap in 48 cycles (0.96 us), against the 0.75 us
that the preset switches need at ss.

## Pump current

The high and mid taps are 0.08 vdd apart, so the div2 count difference over 64 cycles is
64 x Kvco x 0.144 V / 2 / 50 MHz at 1.8 V, which is 55.3 counts at 600 MHz/V. The pump code is chosen
so that Icp x Kvco / N is nearest, on a log scale, to 50.8 uA x 600 MHz/V at N = 12. The thresholds
sit at the geometric means of neighbouring codes (31.7, 44.4, 63.4 and 88.8 uA at tt) and scale
with N.

| M | N | code 0 at | code 1 at | code 2 at | code 3 below |
|---|---|---|---|---|---|
| 4 | 8 | 50 or more | 35 to 49 | 25 to 34 | 25 |
| 5 | 10 | 62 or more | 44 to 61 | 31 to 43 | 31 |
| 6 | 12 | 75 or more | 53 to 74 | 37 to 52 | 37 |

The four codes keep Icp x Kvco / N within 25 % of nominal for Kvco between about 260 and 1200 MHz/V
at N = 12 (171 to 801 MHz/V at N = 8). Note that the count difference scales with vdd, so at 1.71 V
and 1.89 V it reads Kvco 5 % low and high, and near a threshold the product moves by up to 5 %.
The synchroniser at each end of the window makes each count good to about one count, so the
difference is resolved to within two counts, about 4 % at 600 MHz/V.

## Lock detection

The detector keeps the running difference between the divided-clock count and the reference count
and compares it every 32 reference cycles with the value it had when it was armed. Lock is declared
after eight windows (256 cycles) without any change, so a loop 0.4 % or more off frequency always
slips a count in between and never shows lock. In lock the difference may wander by one count, and
lock is lost once it has moved by 2.

## Phase decoder

The code n = 12 c + k selects B/D tap c (one-hot `sel_p`) and k units of the DAC on the late group
(`t = (1 << k) - 1`). The decoder walks one unit a reference cycle the short way round toward
register 3, so code 71 steps up to code 0. A fine step changes one bit of `t`. A coarse step also
takes one cycle, in which `sel_p` goes straight from the old tap to the new one and `t` to the
opposite end (for example 23 to 24 goes `sel_p` 000010 to 000100 and `t` 7ff to 000 on one edge).
The make-before-break is left to the mux, whose retiming flops enable the new tap at once and drop
the old one a ring cycle later. That is the only timescale short enough, because the rings turn
back over a span in about 3 ns after the fine code's jump, and switching in the middle of that turn
keeps the phase at the pins within about half a span of the two codes. With any whole reference
cycle (20 ns) between the tap switch and the jump, the output would sit a whole span away for that
cycle. `sel_n` equals `sel_p` because the data-N mux is wired rotated by three inputs.

## Registers

Writes take effect on the rising edge of `ref_clk`, and `reg_rdata` is a combinational read of
`reg_addr`. Writes of M code 3 and of phase codes above 71 are ignored.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | [0] run, [1] force, [2] relock | run 1, force 0, relock 1 |
| 1 | divide | [1:0] M code (0: M = 4, 1: M = 5, 2: M = 6), also `msel` | 2 |
| 2 | forced | [2:0] band, [5:4] icp, used when force is set | 0 |
| 3 | phase | [6:0] code 0 to 71 | 0 |
| 4 | status (read only) | [0] locked, [1] cal_fail, [7:4] sequencer state | |
| 5 | chosen (read only) | [2:0] band, [5:4] icp, as driven | |
| 6 | mid count (read only) | last fb count of the chosen band at the mid tap | |
| 7 | gain (read only) | last div2 count difference, high minus mid | |
| 8 | low count (read only) | last fb count of the chosen band at the low tap | |
| 9 | high count (read only) | last fb count of the chosen band at the high tap | |

Counts are saturated to 8 bits, and unused addresses read 0.

## Wiring to the analog top

The logic drives the analog top `safiq_top` (`spice/safiq_top.spice`) and counts two of its clocks.
Buses are wired bit for bit in the order given, so `band[2:0]` drives `band2` to `band0` and `band[0]`
drives `band0`. Note that `psel` is a code (mid 0, high 1, low 2), while the top has one pin for each
tap it selects. The logic bench checks this table against the ports of `safiq_ctrl` and `safiq_top`
(`top_wiring.sh`, row logic_top_wiring).

| Logic port | Analog top port | Function |
|---|---|---|
| `ref_clk` | `ref` | the 50 MHz reference pin, which also drives the detector |
| `rst_n` | chip pin | |
| `reg_addr[3:0]` | chip pin | |
| `reg_wdata[7:0]` | chip pin | |
| `reg_we` | chip pin | |
| `reg_rdata[7:0]` | chip pin | |
| `locked` | chip pin | |
| `cal_fail` | chip pin | |
| `fb` | `fb` | divided clock, the output of the divide by 4, 5 or 6 |
| `div2` | `div2` | the divide-by-2 output, buffered, for the gain count |
| `en` | `en` | bias enable |
| `cp_en` | `cp_en` | pump enable |
| `preset` | `preset` | filter preset |
| `psel[0]` | `psel` | high preset tap |
| `psel[1]` | `plow` | low preset tap |
| `band[2:0]` | `band2` to `band0` | band bank |
| `icp[1:0]` | `icp1` to `icp0` | pump current code |
| `msel[1:0]` | `msel1` to `msel0` | divide ratio, 0 for M = 4, 1 for 5, 2 for 6 |
| `t[11:0]` | `t11` to `t0` | fine code, one DAC unit a bit |
| `sel_p[5:0]` | `selp5` to `selp0` | data-P tap, one-hot |
| `sel_n[5:0]` | `seln5` to `seln0` | data-N tap, one-hot |

## Building and testing

| Command | What it does |
|---|---|
| `make lint` | Verilator 5.046 `--lint-only -Wall` on every module |
| `make test` | The phase decoder check, the smoke test, the reset test and the wiring check's tests, failing on any failure |
| `make wiring-test` | `top_wiring.sh` on its cases in `tests/cases/wiring`, prints `top_wiring_test_failures = N` |
| `make reset-test` | Icarus reset test, prints `reset_unknown_outputs = N` |
| `make phase-trace` | The decoder's outputs at every edge of a walk up through all 72 codes, each boundary also crossed down and up again, into `TRACE_DIR/phase_trace.txt` (the core bench replays it) |
| `make synth` | Yosys with read_slang onto sky130_fd_sc_hd (tt), failing on a latch or an unmapped cell |
| `make files` | The sources in compile order, as absolute paths |

The reset test holds reset with every other input unknown, then starts the clocks, releases reset
and looks again eight cycles later, sweeping `reg_addr` over all 16 addresses each time. It counts
the output bits that were ever X or Z. The phase decoder check steps up through all 72 codes and
round the wrap, then down again, checking that every fine step and each of the 12 boundaries takes
one cycle, that `sel` is a single tap and `t` a thermometer at every edge, and a few long jumps. The smoke test (`tests/ctrl_tb.sv`) closes the logic around a
behavioural oscillator with an ideal loop. It covers a cold start at each divide ratio with the icp
code expected from its Kvco, a target in a band gap, targets beyond band 0 and band 7, loops 0.5 %
and 1 % off, a loss of lock with and without a new search, `fb` at -200, 0 and +200 ps from `ref_clk`
with 20 ps rms of seeded jitter holding lock for 300 windows, and forced mode. With the `fb` count
sampled on the rising edge instead, the 0 ps case loses lock, and with the search's compare
inverted 16 checks fail. The wiring check's tests run it on a small port list, table and top, and on
variants with a port missing from the top or the table, a row for a port the logic lacks, and
garbled or missing inputs, which must stop it. Note that a swap of the two `psel` bits still names
real ports, so the check cannot see it, and one test case holds that.

| Run | Result |
|---|---|
| `make lint` | clean |
| `make test`, phase decoder | `phase_dec_failures = 0` |
| `make test`, smoke test | `ctrl_failures = 0` |
| `make reset-test` | `reset_unknown_outputs = 0` |
| `make wiring-test` | `top_wiring_test_failures = 0` |
| `make synth` | 294 flops (31 on the falling edge), 1378 cells, 14125 um2 at tt, no latches |

## Flow

`benches/flow.sh` takes the logic through the stock OpenROAD flow scripts on sky130hd, from synthesis
to the final report, and prints the figures that the flow itself reported. The flow's design files are
in `flow/`: `config.mk`, the constraints `safiq_ctrl.sdc` and three small hooks. `make flow` runs it as
the bench `flow` of `signoff/safiq.toml`. It works in `$SIGNOFF_DIR`, or in `build/flow` when run by
hand, and it clears its folder first, so nothing is reused between runs. The flow runs on two threads.

Every session times the logic at two corners of sky130_fd_sc_hd, slow (ss_100C_1v60) and fast
(ff_n40C_1v95), and timing repair keeps a hold margin of 0.1 ns. The SDC derates every cell and net
delay by 5 % in both directions (0.95 early, 1.05 late) and adds 0.2 ns of setup and 0.05 ns of hold
uncertainty to every clock. Synthesis maps onto the platform's typical Liberty file. The bench reads the derate back from the constraints that the final
session writes out, so it shows what the timer actually applied.

### Clocks

| Clock | Defined on | Period |
|---|---|---|
| `ref_clk` | port `ref_clk` | 20 ns (50 MHz) |
| `fb` | port `fb` | 13.33 ns, the oscillator at 600 MHz divided by 8 |
| `div2` | port `div2` | 3.33 ns, the oscillator at 600 MHz divided by 2 |
| `div2_count0` to `div2_count10` | output of ripple stage 0 to 10 | 6.66 ns, doubling at each stage |

Each ripple stage clocks the next one on its falling edge. The tree builder crashed (signal 11) on a
clock defined at a register's output, so the stage clocks are created only once the tree is built, when
the CTS hook sources the SDC again. STA also starts a data path at each stage output under the clock
defined there, back into the same stage's D. These paths are cut by a false path from that clock to that
pin, and the real toggle path from the stage's clock pin keeps its checks.

### Crossings

Every crossing is bounded by `set_max_delay -ignore_clock_latency` with `set_false_path -hold` on the
same paths. No clock group is declared.

| From | To | Bound | Reason |
|---|---|---|---|
| `fb` | `ref_clk` | 13.33 ns | Gray count, one fb period, so it is sampled at most one code apart |
| port `rst_n` | `fb`, `div2` and the stages | 20 ns | reset release without a synchroniser, see the fb counter |
| `ref_clk` | `div2` and the stages | 3.33 ns | enable and clear, so clear is released before the enable has passed its synchroniser |
| `div2` and the stages | `ref_clk` | 20 ns | count, read four reference cycles after the counter stops |

The falling-edge synchroniser's half-cycle path (10 ns) through the Gray decode needs no exception.
It is the worst setup path of the design.

### Ports

The register bus and the analog controls face on-chip neighbours in the `ref_clk` domain. We give those
neighbours 30 % of the cycle, so inputs arrive at most 6.0 ns and at least 0.1 ns after the clock edge.
Outputs must be valid 6.0 ns before the next edge and may change from the edge on (a minimum output
delay of 0). The budgets count from the mean clock arrival at the
registers, through `at_mean_arrival` of the sign-off tool's `sdc.tcl`. That arrival exists only after
the tree, so the flow's own repair after CTS is skipped and `flow/post_cts.tcl` sources the SDC again
and repairs timing. Data inputs are driven by `sky130_fd_sc_hd__buf_2`, clock inputs by
`sky130_fd_sc_hd__clkbuf_4`, and every output drives 10 fF.

`sky130_fd_sc_hd__conb_1` gets one free site on each side before every legalisation, because beside
some cells it breaks the kit's npc.2 rule. The present netlist has no tie cells.

### Results

The last run was `signoff sim signoff/safiq.toml flow --corner tt`. Setup and hold are the flow's
worst slack over both corners after routing, taken from its final metrics.

| Figure | Value |
|---|---|
| `setup_slack_ns` | 0.221, slow corner, `fb_counter.sync_second[8]` to `lock_detect.anchor[9]` |
| `hold_slack_ns` | 0.115, fast corner, `fb_counter.sync_first[7]` to `fb_counter.sync_second[7]` |
| `derate_pct` | 5.00 |
| `route_violations` | 0 |
| `cells` | 2540 standard cells (539 of them tap cells, fill left out) |
| `area_um2` | 19794 |
| `flow_cpu_s` | 641.8 |

The flow's netlist is larger than that of `make synth`, because ABC maps for speed without the flow's
full-adder cells, and because of the clock trees, repair buffers and tap cells. With the full-adder
map, the half-cycle path missed by 7.6 ns before placement.
