Design review of the plan
=========================

The plan was reviewed once before design work, by reviewers who had no part in it and worked concrete
cases by hand. A second review added cases S1 to S6. Each finding is kept here with the test or run
that covers it. "Open" means the part that covers it is not built yet, and the item stands in the
project's pending list.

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
     - Logic-bench scenarios at 0.91, 0.98 and 1.09 of a band's preset and one beyond band 0.
       Open (logic). The filter's preset taps are built (0.771 and 0.850 vdd at tt).
   * - R2
     - A fixed pump holds 55 degrees only over a 1.8 x loop-gain window, while Kvco spreads 3 x.
     - Blocks phase_margin
     - Icp = V/R with a res_high_po matched to R1, icp[1:0] chosen from a gain count, C2 counted
       with the pass gate.
     - Model bench and the C2 fault. Open (model). The loop bench picks icp[1:0] from the
       measured Kvco at each corner.
   * - R3
     - A -92 dBc/Hz ring gives 10 to 11.5 ps through this loop, not 6 ps.
     - Blocks jitter
     - Ring target -99 dBc/Hz at 1 MHz at ss; every term through the loop's transfer.
     - Model bench terms and a unit test of the integration. Open (jitter budget).
   * - R4
     - A coarse boundary step spends span error and INL together (S = 50 degrees gives DNL 1.8).
     - Blocks pi_dnl, pi_monotonic
     - Budget (11/12)|S - 60| + |e(11) - e(0)| at most 4 degrees.
     - Core bench spans and boundary steps. Open (core bench).
   * - R5
     - Followers between nodes 30 degrees apart never leave their dead zone.
     - Blocks pi_dnl, pair_skew
     - Every follower's source 90 degrees from its destination, lvt devices in both halves,
       pump to vdd - 0.2 V and a native regulator.
     - The rings carry this fix. Follower saturation bench and the slow-cold crossing. Open.
   * - R6
     - The state A = C, B = D is self-consistent, and a symmetric start lands in it.
     - Blocks pair_skew and the complementary outputs
     - Weak cross-coupled inverters between a_j and c_j and between b_j and d_j.
     - The loop bench starts from a_j = c_j, b_j = d_j and prints a0 to c0 (180.1 degrees at tt).
       Covered at tt.
       The quadrature row at every band and corner is open (osc bench).
   * - R7
     - The lock detector samples the divided count at the edge the loop aligns.
     - Risks logic_bench, lock_time
     - Read the Gray count on the falling edge of ref, 32-cycle windows.
     - Logic scenarios at -200 to +200 ps. Open (logic).
   * - R8
     - A binary bank cannot give even steps, and points below the followers' range were planned.
     - Risks band_overlap
     - Each band tunes 1.04 x the largest step over its usable window, weights free.
     - Osc bench band_overlap at every corner. Open (osc bench).
   * - R9
     - The regulator's rejection assumed a held gate, and the ripple read started at its onset.
     - Risks supply_jitter
     - Gate RC in the regulator, ripple read after 0.5 us.
     - The regulator AC bench with the real filter. Run at tt, ss and ff, and it misses
       -26 dB (see the failure notes). supply_jitter is open.
   * - R10
     - The pair-skew budget ignored the worst-of-codes and the 20-sample statistic.
     - Risks pair_skew
     - 0.7 degrees sigma a code.
     - Pair bench and a 300-sample make target. Open.
   * - R11
     - The pump was matched over the wrong window and the preset was too slow.
     - Risks lock_corners, lock_time
     - Mismatch at most 5 % from 0.3 V to vdd - 0.2 V, preset switches on both capacitor nodes.
     - Pump bench at tt and scratch runs at ss and ff: up/down mismatch is 5.1 % at 1.2 V at
       tt and 7.6 % at vdd - 0.2 V at ss, and the loop at ss settles toward about 117 ps of static
       error, so this stays open. The filter preset settles in 0.73 us at ss (fixed).
   * - R12
     - The benches' CPU time was under-counted.
     - Risks the CI and bench time limits
     - Clock muxes without flops, each bench prints its CPU time.
     - The loop bench prints loop_cpu_s: 41.6 minutes at tt, over the 30-minute limit, so the
       two-run form is still open.
   * - S1
     - A coarse step down can drop one data-lane pulse when the old tap is disabled before the
       new one is enabled.
     - Breaks the serialiser
     - Each input's enable is now set from its synchroniser stage and cleared only from the second
       flop, so a new tap is enabled a falling edge before the old one is dropped. The decoder
       will also hold the old select a reference cycle longer.
     - Found to hold by working the mux's flop timing by hand. The mux bench's select-step sweep
       over one ring cycle in both directions is not clean yet, so this stays open.
   * - S2
     - A band chosen at 1.89 V cannot hold lock when the supply falls to 1.71 V.
     - Silent loss of lock
     - Size tuning and presets so that the chosen band holds over supply and temperature.
     - Model drift run. Open (model).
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
     - Open (logic).
   * - S6
     - The gain count is too coarse to keep the loop gain within 25 %.
     - Risks phase_margin
     - Count the divide-by-2 output in a stopped ripple counter.
     - Open (logic).
