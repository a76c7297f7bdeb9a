Design review of the plan
=========================

The plan was reviewed once before design work, by reviewers who had no part in it and worked concrete
cases by hand. A second review added cases S1 to S6. Each finding is kept here with the test or run
that covers it. B1 to B9 come from the review of the first transistor loop and F1 to F5 from the
review of the revised plan. Figures are from the schematic; "open" means the item stands in the
project's pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, status
   * - R1
     - Each band reaches only about 1.07 x from a mid-window preset, so a band kept one count off
       (35 of 32 at ss) cannot reach the target, and the old vdd/2 preset put vosc below the
       followers' range.
     - Blocks lock_time
     - Preset at 0.78 vdd, 64 reference cycles a count, successive approximation then the
       neighbour on the other side, cal_fail beyond 2 counts.
     - Logic-bench scenarios at 0.91, 0.98 and 1.09 of a band's preset and one beyond band 0, on
       the ss curves of the model bench. Met: lock at 0.91, 0.98 and 1.09 x in bands 4, 3 and 2 (21.6 us), cal_fail beyond band 0.
   * - R2
     - A fixed pump holds 55 degrees only over a 1.8 x loop-gain window, while Kvco spreads 3 x.
     - Blocks phase_margin
     - Icp = V/R with a res_high_po matched to R1, icp[1:0] chosen from a gain count, C2 counted
       with the pass gate.
     - Model bench phase margin (worst of M = 4, 5, 6) at tt, ss and ff, the logic bench's gain
       count at 300 and 1000 MHz/V, and the C2 fault. Met: 60.0 to 60.8 degrees at tt, ss and ff; 62.1 and 61.2 degrees at 300 and 1000 MHz/V.
   * - R3
     - A -92 dBc/Hz ring gives 10 to 11.5 ps through this loop, not 6 ps.
     - Blocks jitter
     - Ring target -99 dBc/Hz at 1 MHz at ss; every term through the loop's transfer.
     - Model bench at ss: ring ISF from charge kicks and .noise of pump, regulator, R1 and bias,
       each term printed; a unit test integrates a -92 dBc/Hz profile through a known loop. Met against 12 ps: 9.7 ps at ss with the extracted rings, the rings 9.3 ps of it at -93.9 dBc/Hz at 1 MHz, above the -99 target (open, see the failure notes).
   * - R4
     - A coarse boundary step spends span error and INL together (S = 50 degrees gives DNL 1.8).
     - Blocks pi_dnl, pi_monotonic
     - Budget (11/12)|S - 60| + |e(11) - e(0)| at most 4 degrees.
     - Core bench spans and boundary steps at tt, ss and ff. Open: with the extracted rings the regions span 41 to 57 degrees and the boundary steps are 7 to 23 degrees (B1).
   * - R5
     - Followers between nodes 30 degrees apart never leave their dead zone.
     - Blocks pi_dnl, pair_skew
     - Every follower's source 90 degrees from its destination, lvt devices in both halves,
       pump to vdd - 0.2 V and a native regulator.
     - The rings carry this fix. The osc bench checks the 30-degree grid at both window ends at
       every corner; the slow-cold crossing is not run yet (pending).
   * - R6
     - The state A = C, B = D is self-consistent, and a symmetric start lands in it.
     - Blocks pair_skew and the complementary outputs
     - Weak cross-coupled inverters between a_j and c_j and between b_j and d_j.
     - The osc bench starts every band's middle point from a_j = c_j, b_j = d_j and prints a0 to
       c0 and b0 to d0 (quadrature row) at tt, ss and ff. Met: 0.016, 0.019 and 0.016 degrees at tt, ss and ff.
   * - R7
     - The lock detector samples the divided count at the edge the loop aligns.
     - Risks logic_bench, lock_time
     - Read the Gray count on the falling edge of ref, 32-cycle windows.
     - Logic scenarios at -200, -50, 0, +50 and +200 ps with 20 ps of jitter, 1000 windows held.
       Met.
   * - R8
     - A binary bank cannot give even steps, and points below the followers' range were planned.
     - Risks band_overlap
     - Each band tunes 1.04 x the largest step over its usable window, weights free.
     - Osc bench band_overlap at tt, ss and ff. Met: at least 85.5, 71.1 and 52.1 % at tt, ss and ff.
   * - R9
     - The regulator's rejection assumed a held gate, and the ripple read started at its onset.
     - Risks supply_jitter
     - Gate RC in the regulator, ripple read after 0.5 us.
     - The regulator bench (vosc over vdd at 10 MHz) and the loop bench's ripple run, read after a
       500 ns onset, at tt, ss and ff. Met: supply jitter 14.4, 10.6 and 9.0 ps peak to peak at tt, ss and ff; rejection at 10 MHz -34.1, -30.8 and -40.8 dB at the middle of the window (-29.5, -26.7, -35.8 at its top).
   * - R10
     - The pair-skew budget ignored the worst-of-codes and the 20-sample statistic.
     - Risks pair_skew
     - 0.7 degrees sigma a code.
     - Pair bench with 20 samples at tt. The 300-sample make target exists and has not been run
       (pending). Open: with the extracted rings 20 samples give -23.6 to +18.3 degrees, a per-code
       sigma of 2.92 degrees. Three repairs are recorded ("Pair skew from the mux paths and the
       restorers"); the best gave -18.2 to +20.2, and the row needs a per-code sigma near 0.53
       degrees, beyond device area.
   * - R11
     - The pump was matched over the wrong window and the preset was too slow.
     - Risks lock_corners, lock_time
     - Mismatch at most 5 % from 0.3 V to vdd - 0.2 V, preset switches on both capacitor nodes.
     - Pump bench at tt, ss and ff (mismatch and offset at both window ends), loop bench static
       offset at every corner. Met: mismatch 2.34, 2.23 and 2.21 % at tt, ss and ff with the pump deck at reltol 1e-5 (at 1e-4 the simulator's error read as up to 6.9 %); offset 14.2, 11.7 and 18.5 ps. While cp_en is low both currents stay in the dump path, and vctrl steps by at most 0.26 mV at release (pump deck). The preset settles in 793 ns at ss.
   * - R12
     - The benches' CPU time was under-counted.
     - Risks the CI and bench time limits
     - Clock muxes without flops, each bench prints its CPU time.
     - Every bench prints its CPU seconds. In the last CI run: osc 10.7 to 12.5, core 9.1 to 12.6, model 6.4 to 13.4, loop 19.7 to 30.9 CPU minutes a corner, flow 10.0 once (osc, model at ff and loop at ff over their figures, open, bench_cpu).
   * - S1
     - A coarse step down can drop one data-lane pulse when the old tap is disabled before the
       new one is enabled.
     - Breaks the serialiser
     - Each input's enable is now set from its synchroniser stage and cleared only from the second
       flop, so a new tap is enabled a falling edge before the old one is dropped. The decoder
       will also hold the old select a reference cycle longer.
     - The logic bench's S1 scenario: a one-cycle overlap at every boundary, both directions and
       through the wrap. The mux bench's select steps print the longest period and shortest pulse
       at the output. Met in the logic bench; the mux's select steps are printed, not judged.
   * - S2
     - A band chosen at 1.89 V cannot hold lock when the supply falls to 1.71 V.
     - Silent loss of lock
     - Size tuning and presets so that the chosen band holds over supply and temperature.
     - Logic bench S2 scenario: the rail falls from 1.89 to 1.71 V after lock and the flag, the
       phase and vctrl hold. Met on the ss curves. The crossings run (doc/crossings.md) adds the osc
       bench at the other end of supply and temperature for each process: 21 of 24 cases hold, and
       a band chosen at 1.89 V and -40 C falls short at the slow end for 500 MHz at tt (499 MHz) and
       600 MHz at ss and ff (580 MHz). Open.
   * - S3
     - The regulator's 5 pF gate capacitor hangs on vctrl through 1 k and is really part of C2,
       which moves the filter pole to 2.3 MHz and the margin to about 42 degrees.
     - Blocks phase_margin
     - The gate capacitor is C2 (4.7 pF), no other C2 is drawn, R1 = 3.78 k, C1 = 170 pF and the
       pump current is scaled by 3.2.
     - The plan's values in one AC run with the gate network on vctrl give a filter phase of -41
       degrees at 1.5 MHz, against -19 degrees with the adopted values (review deck
       plan_filter.sp, ideal elements). The kit filter and regulator together give a pole of 9.2 MHz
       and a zero of 241 kHz at tt. Fixed.
   * - S4
     - The rings can start in the mirrored quadrature order, which the quadrature row accepts.
     - Breaks interpolator monotonicity
     - Held in simulation: symmetric starts of the planned rings settled with b0 at 243 to 275
       degrees. One weak inverter from a(j+1) and one from c(j+2) into each b(j) remove the
       reversed mode, in place of a forced start.
     - About 80 symmetric starts of the oscillator bench over bands, supplies, codes and corners
       settled with b0 lagging a0. The loop bench prints a0 to b0 at tt. Fixed, and the osc
       bench will check it at every corner.
   * - S5
     - The lock flag is set and stays set with the output 1 % off frequency.
     - Lets lock_time pass on an unlocked loop
     - Track the running count difference, and require a settled phase error for lock_time.
     - Logic bench S5/F2 scenario: 0.5 % and 1 % off in both directions never show lock. Met.
   * - S6
     - The gain count is too coarse to keep the loop gain within 25 %.
     - Risks phase_margin
     - Count the divide-by-2 output in a stopped ripple counter.
     - Logic bench S6 scenario: the gain count at 300 and 1000 MHz/V and the margin that results.
       Met: icp code 3 at 300 MHz/V and 0 at 1000 MHz/V, margins 62.1 and 61.2 degrees.
   * - B1
     - The fine range spans about 40 degrees a region, not 60, so every coarse boundary steps by
       about 23 degrees.
     - Blocks pi_dnl
     - Early and late follower groups stronger against the fixed couplings, floors reconsidered,
       every region 58 to 62 degrees at every corner.
     - Core bench: each region's span and the six boundary steps at tt, ss and ff. Open: with the extracted rings 51 to 54 degrees at tt, 41 to 45 at ss, 55 to 57 at ff; the attempts are in the design failures ("Fine span lost to the faster ring", "Ring order of the drawn rings").
   * - B2
     - B and D ran 31 degrees late at mid code in the loop, because only the B/D nodes carried the
       data-mux inputs and their flops' clocks.
     - Blocks pi_dnl, pi_inl
     - Every ring node carries two mux inputs and two tap inverters; the retiming flops hang on the
       tap inverters, and the clock-lane taps carry their gates as dummies.
     - The loop and core benches print a0 to b0 at mid code; the rings bench holds the twelve-node
       order (rings_order). With the extracted rings a0 to b0 at mid code is 90.6, 92.2 and 84.9 degrees at tt, ss and ff (core bench), open at ff; rings_order 9.27, 9.43 and 9.90 degrees on the drawn block. The drawn node tracks are all the same length, and the twelve wiring loads lie between 28.9 and 34.7 fF.
   * - B3
     - The data mux's inputs differed by about 190 ps.
     - Blocks pi_inl
     - Every input reaches the output through the same gates: its own NAND2, one input of a NAND3
       of three rotated stacks, one input of a NOR2 of two swapped stacks.
     - Mux bench at tt, ss and ff prints the input-to-input spread. Met: spread 1.8/5.9 ps (rise/fall) at tt, 2.6/8.9 at ss, 1.1/4.6 at ff.
   * - B4
     - Follower tails at minimum length could not hold the pair skew.
     - Blocks pair_skew
     - Tails sized for matching (longer and wider, off the ring nodes).
     - Pair bench with 20 samples at tt, and the 300-sample make target ``pair-sigma``. Tails sized; with the extracted rings the 20 samples still give a per-code sigma of 2.92 degrees, of which the tap pairs carry 1.45 and the mux paths 2.31 (open, pair_skew).
   * - B5
     - The static phase offset filled the lock row at ss (about 90 ps).
     - Blocks lock_corners
     - Equal charge injection on both sides of the pump and matched up and down timing, static
       offset at most 30 ps at every corner.
     - Pump bench: net charge per cycle at zero phase error at the window's ends; loop bench's
       static offset at every corner. Met: static offset 19.0, 1.6 and -16.9 ps at tt, ss and ff with the extracted rings in the last CI run; pump offset 14.2, 11.7 and 18.5 ps worst over the window.
   * - B6
     - The whole transistor loop took up to 39 CPU minutes a corner.
     - Risks the CI time
     - The two-run loop: a settling run with the oscillator and dividers fitted at the corner, an
       open-loop secant on the whole top, ten transistor cycles from lock after a reference step,
       and the ripple run in lock. Every bench prints its CPU time.
     - Loop bench at tt, ss and ff. Built: 24.0, 19.7 and 30.9 CPU minutes at tt, ss and ff in the last CI run, over the 25 planned at ff (open, bench_cpu).
   * - B7
     - The PFD was two dynamic precharge flops, not the NAND-based detector that the specification
       names.
     - Blocks the specification's PFD
     - Static NAND-based three-state detector with a reset delay.
     - PFD bench: charge through zero phase error and the reset pulse at tt, ss and ff. Met: charge rises through zero phase error at every corner (0.43, 0.16, 0.72 fC at zero); reset pulse 199.4, 239.1 and 160.6 ps, inside the 150 to 250 planned, with the reset resistor's ramp caught by a PMOS edge.
   * - B8
     - The regulator's rejection (-20.5 dB at 10 MHz) left the rings most of the ripple budget.
     - Blocks supply_jitter
     - A feed-forward sink: a native device of the pass device's length with its gate coupled to
       vdd takes out the current that the pass device's gds lets through.
     - Regulator bench (vosc over vdd at 10 MHz) and the loop bench's ripple run at tt, ss and ff,
       with the onset window printed. Met: 15.1, 9.6 and 17.0 ps peak to peak against 40 with the extracted rings in the last CI run, read after a 500 ns onset.
   * - B9
     - The band bank spanned only 1.24 to 1.35 x, too narrow for the corner spread.
     - Blocks range_low, range_high
     - Caps of 11, 24 and 50 fF a node (about 2 x), sized against the rings' wire loads from a
       floorplan; the drawn rings' extracted loads are in "Rings layout and node wire loads".
     - Osc bench range and overlap rows at tt, ss and ff. Bank of 11, 24 and 50 fF a node. With the
       extracted rings and 15 % wider ring devices the range is 418 to 901 MHz at tt (open at the bottom, where
       the grid fails, see range_low), 279 to 686 at ss and 375 to 1058 at ff; the smallest overlap is 9.4 %.
   * - F1
     - A preset from the oscillator deck ran the first loop 1.2 % fast, so the transistor run would
       not start in lock.
     - Blocks model_agreement
     - An open-loop run of the whole transistor top corrects the preset by secant steps to within
       0.01 %, and the model is given the residual.
     - Loop bench: the secant runs' errors, the ten cycles' counts and errors beside the model's.
       Met: residual frequency error 0.008, 0.001 and 0.007 % at tt, ss and ff; every transistor cycle counts 12 and corrects in the right sign; model error 4.1, 4.3 and 7.6 %.
   * - F2
     - The lock detector showed lock on a loop 0.5 % off.
     - Lets lock_time pass on an unlocked loop
     - Lock after eight unchanged windows (256 reference cycles).
     - Logic bench: loops 0.5 % and 1 % off in both directions never show lock. Met.
   * - F3
     - cal_fail rose for a target in the gap between two bands that the nearer band reaches.
     - Risks calibration_flag
     - The chosen band is counted at the low and high presets, and cal_fail rises only outside
       that measured reach.
     - Logic bench: a mid-gap target locks without cal_fail, a target beyond band 0 raises it.
       Met.
   * - F4
     - The pair bench's worst-of-72-codes rule did not fit into the CPU.
     - Risks the CI time
     - The 72 errors are built from the tap pairs at every fine code and the six mux and common
       paths in one transient ("Data-lane pair skew").
     - Pair bench CPU a sample, and the comparison with the direct 72-code sweep on the nominal
       sample. Met: 165 to 235 CPU seconds a sample. The decomposition matched the direct 72-code sweep within 0.78 degrees on the nominal sample of an earlier core ("Data-lane pair skew"); not repeated on this core.
   * - F5
     - Oscillator points at ff took several times their CPU figure.
     - Risks the CI time
     - ff profiled first, window ends from a quadrature start, the middle from the symmetric start,
       shorter read windows, each point's step from an earlier point's period.
     - Osc bench CPU at tt, ss and ff. 752, 693 and 643 CPU seconds in the last CI run, with the flow bench beside it (442 to 506 in an earlier run); open, bench_cpu.
