Design review of the plan
=========================

The plan was reviewed before design work, with concrete cases worked by hand (R1 to R12), and
a second pass added S1 to S6. Later reviews covered the first transistor loop (B1 to B9), the
revised plan (F1 to F5), the drawn rings (D1 to D8), the revised interpolator chain (E1 to E5) and
the placed chain (G1 to G6), and the wiring of the logic to the analog top (H1).
Each finding is kept here with its failing case, severity and fix, and with the bench and row that
cover it. The figures in a failing case are the ones that showed the fault when it was reviewed.
The reviews of the drawn rings, the interpolator chain and the placed chain give no severity, so for D1 to G6 the
column names what the failing case puts at risk.

The status carries no figures. Measured results are kept only in ``doc/datasheet.md``, which
``make datasheet`` writes from the sign-off run. Met means the row was within its limit in the last
CI run (README.md, Results). The block decks (mux, pfd, pump and ldo) now carry rows of their own at
every corner, and "Met, last sign-off run" on one of those rows means that README.md's block
figures hold it at tt, ss and ff. An open item stands in ``signoff/pending`` under the key given,
with its reason, and "Not built yet" means the fix and its test are not in the tree yet.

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
     - Logic bench, the R1 band-reach scenario (targets at 0.91, 0.98 and 1.09 of a band's middle
       preset) and the unreachable scenario beyond band 0, on the ss curves. Model bench, row
       lock_time, tt ss ff, and the band-search fault. Met.
   * - R2
     - A fixed pump holds 55 degrees only over a 1.8 x loop-gain window, while Kvco spreads 3 x.
     - Blocks phase_margin
     - Icp = V/R with a res_high_po matched to R1, icp[1:0] chosen from a gain count, C2 counted
       with the pass gate.
     - Model bench, row phase_margin (worst of M = 4, 5, 6), tt ss ff, and the C2 fault. The
       logic bench's S6 scenario sets the gain count at 300 and 1000 MHz/V. Met.
   * - R3
     - A -92 dBc/Hz ring gives 10 to 11.5 ps through this loop, not 6 ps.
     - Blocks jitter
     - Ring target -99 dBc/Hz at 1 MHz at ss, and every term taken through the loop's transfer.
     - Model bench at ss, row jitter, with the ring ISF from charge kicks and the .noise terms of
       pump, regulator, R1 and bias printed one by one. A unit test in ``make test`` takes a
       -92 dBc/Hz profile through a known loop. Met. The stretch row jitter_stretch is missed.
       The rings' own -99 dBc/Hz target is not a row, and the design failures keep it open
       ("Ring noise of the faster core").
   * - R4
     - A coarse boundary step spends span error and INL together (S = 50 degrees gives DNL 1.8).
     - Blocks pi_dnl, pi_monotonic
     - Budget (11/12) \|S - 60\| + \|e(11) - e(0)\| at most 4 degrees.
     - Core bench, rows pi_dnl and pi_monotonic, tt ss ff, with each region's span and the
       boundary steps printed. Open, pending safiq:spec:pi_dnl and b1_fine_span.
   * - R5
     - Followers between nodes 30 degrees apart never leave their dead zone.
     - Blocks pi_dnl, pair_skew
     - Every follower's source 90 degrees from its destination, lvt devices in both halves,
       pump to vdd - 0.2 V and a native regulator.
     - The rings carry this fix. Osc bench, the 30-degree grid at both window ends, tt ss ff,
       which bounds the window and so sets range_low, and the crossings run at ss, 1.71 V and
       -40 C. Open, pending safiq:spec:range_low and crossings_ss_cold.
   * - R6
     - The state A = C, B = D is self-consistent, and a symmetric start lands in it.
     - Blocks pair_skew and the complementary outputs
     - Weak cross-coupled inverters between a_j and c_j and between b_j and d_j.
     - Osc bench, row quadrature (a0 to c0 and b0 to d0), tt ss ff, with every band's middle
       started from a_j = c_j, b_j = d_j. Met.
   * - R7
     - The lock detector samples the divided count at the edge the loop aligns.
     - Risks logic_bench, lock_time
     - Read the Gray count on the falling edge of ref, 32-cycle windows.
     - Logic bench, the R7 scenario at -200, -50, 0, +50 and +200 ps with 20 ps of jitter, 1000
       windows held. Met.
   * - R8
     - A binary bank cannot give even steps, and points below the followers' range were planned.
     - Risks band_overlap
     - Each band tunes 1.04 x the largest step over its usable window, weights free.
     - Osc bench, row band_overlap, tt ss ff, and the band-bit fault. Met.
   * - R9
     - The regulator's rejection assumed a held gate, and the ripple read started at its onset.
     - Risks supply_jitter
     - Gate RC in the regulator, ripple read after 0.5 us.
     - The ldo deck, row ldo_rejection (vosc over vdd at 10 MHz), and the loop bench's ripple run,
       row supply_jitter, read once the onset has settled, tt ss ff. supply_jitter is Met.
       ldo_rejection is Met with the 40 um sink (37.3, 31.9 and 33.3 dB at tt, ss and ff, ldo
       deck).
   * - R10
     - The pair-skew budget ignored the worst-of-codes and the 20-sample statistic.
     - Risks pair_skew
     - 0.7 degrees sigma a code.
     - Pair bench, row pair_skew, 20 samples at tt, and the 300-sample make target
       ``pair-sigma``, which has not been run. Open, pending safiq:spec:pair_skew and
       pair_sigma_300. The repairs tried are in the design failures ("Pair skew from the mux
       paths and the restorers"), and the repair now planned is D2.
   * - R11
     - The pump was matched over the wrong window and the preset was too slow.
     - Risks lock_corners, lock_time
     - Mismatch at most 5 % from 0.3 V to vdd - 0.2 V, preset switches on both capacitor nodes.
     - The pump deck, row pump_offset, tt ss ff, with the mismatch and the release step on vctrl
       printed at both window ends. Loop bench, row lock_corners. The ldo deck prints the
       preset's settling. lock_corners is Met, pump_offset is Met, last sign-off run, and the
       mismatch is within its limit at tt, ss and ff. The mismatch at the low-R-and-C crossing is
       open, pending crossings_ss_rc_low, and so is the pump fit of the model and loop benches,
       pending pump_fit_mismatch.
   * - R12
     - The benches' CPU time was under-counted.
     - Risks the CI and bench time limits
     - Clock muxes without flops, and every bench prints its CPU time.
     - Every bench prints its CPU seconds, and the CI time is recorded at each landing. Open,
       pending bench_cpu.
   * - S1
     - A coarse step down can drop one data-lane pulse when the old tap is disabled before the
       new one is enabled.
     - Breaks the serialiser
     - Each input's enable is now set from its synchroniser stage and cleared only from the second
       flop, so a new tap is enabled a ring cycle before the old one is dropped. The decoder
       moves the select from the old tap to the new one in one edge and leaves the overlap to
       the mux (E2).
     - Logic bench, the S1 scenario: a single tap at every cycle and one switch to the
       neighbouring tap at every boundary, in both directions and through the wrap. The core
       bench's row boundary_edges counts lost, added and short pulses at the data pins through
       every boundary crossed both ways. Met in the logic bench, and boundary_edges reads 0 at tt.
       The excursion at a coarse step is D5.
   * - S2
     - A band chosen at 1.89 V cannot hold lock when the supply falls to 1.71 V.
     - Silent loss of lock
     - Size tuning and presets so that the chosen band holds over supply and temperature.
     - Logic bench, the S2 scenario on the ss curves, in which the rail falls from 1.89 to 1.71 V
       after lock and the flag, the phase and vctrl must hold. The crossings run
       (``doc/crossings.md``) adds the osc bench at the other end of supply and temperature for
       each process. Met in the logic bench. Open in the crossings run, pending
       band_temperature_drift.
   * - S3
     - The regulator's 5 pF gate capacitor hangs on vctrl through 1 k and is really part of C2,
       which moves the filter pole to 2.3 MHz and the margin to about 42 degrees.
     - Blocks phase_margin
     - The gate capacitor is C2 (4.7 pF), no other C2 is drawn, R1 = 3.78 k, C1 = 170 pF and the
       pump current is scaled by 3.2.
     - The review deck ``doc/review/plan_filter.sp`` compares the plan's filter with the adopted
       one in one AC run with the gate network on vctrl (ideal elements). Model bench, row
       phase_margin, tt ss ff, with the gate capacitor as C2. Met.
   * - S4
     - The rings can start in the mirrored quadrature order, which the quadrature row accepts.
     - Breaks interpolator monotonicity
     - Held in simulation: symmetric starts of the planned rings settled with b0 at 243 to 275
       degrees. One weak inverter from a(j+1) and one from c(j+2) into each b(j) remove the
       reversed mode, in place of a forced start.
     - Rings bench of ``safiq_rings``, row rings_order, tt ss ff, from a symmetric start at vosc
       1.0 and 1.2 V. The osc bench prints a0 to b0 for every band's middle from the symmetric
       start, and the loop bench prints it at tt. Met. Start-up from a rising vosc is D8.
   * - S5
     - The lock flag is set and stays set with the output 1 % off frequency.
     - Lets lock_time pass on an unlocked loop
     - Track the running count difference, and require a settled phase error for lock_time.
     - Logic bench, the S5/F2 scenario, in which loops 0.5 % and 1 % off in both directions must
       never show lock. Met.
   * - S6
     - The gain count is too coarse to keep the loop gain within 25 %.
     - Risks phase_margin
     - Count the divide-by-2 output in a stopped ripple counter.
     - Logic bench, the S6 scenario, which prints the pump code and the phase margin that result
       at 300 and 1000 MHz/V. Met.
   * - B1
     - The fine range spans about 40 degrees a region, not 60, so every coarse boundary steps by
       about 23 degrees.
     - Blocks pi_dnl
     - Early and late follower groups stronger against the fixed couplings, floors reconsidered,
       every region 58 to 62 degrees at every corner.
     - Core bench, each region's span and the six boundary steps, and row pi_dnl, tt ss ff. Open,
       pending b1_fine_span and safiq:spec:pi_dnl. The attempts are in the design failures ("Fine
       span lost to the faster ring", "Ring order of the drawn rings"), and the repair now
       planned is D1.
   * - B2
     - B and D ran 31 degrees late at mid code in the loop, because only the B/D nodes carried the
       data-mux inputs and their flops' clocks.
     - Blocks pi_dnl, pi_inl
     - Every ring node carries two mux inputs and two tap inverters. The retiming flops hang on
       the tap inverters, and the clock-lane taps carry their gates as dummies.
     - Core and loop benches, a0 to b0 at mid code, tt ss ff. Rings bench of ``safiq_rings``,
       row rings_order, tt ss ff, on the drawn block, whose node loads are in
       ``doc/rings_floorplan.md``. rings_order is Met. a0 to b0 at mid code in the core bench, read
       once settled, is Met at tt, ss and ff.
   * - B3
     - The data mux's inputs differed by about 190 ps.
     - Blocks pi_inl
     - Every input reaches the output through the same gates (its own NAND2, one input of a NAND3
       of three rotated stacks, one input of a NOR2 of two swapped stacks). Spread at most 12 ps
       at every corner.
     - The mux deck, rows mux_spread_rise and mux_spread_fall, tt ss ff, and the core bench's row pi_inl. Met,
       last sign-off run. Open at the slow-cold crossing, pending crossings_ss_cold.
   * - B4
     - Follower tails at minimum length could not hold the pair skew.
     - Blocks pair_skew
     - Tails sized for matching (longer and wider, off the ring nodes).
     - Pair bench, row pair_skew, 20 samples at tt, and the 300-sample make target
       ``pair-sigma``, which gives the sigma and each tap's share. The tails are sized. Open,
       pending safiq:spec:pair_skew and pair_sigma_300.
   * - B5
     - The static phase offset filled the lock row at ss (about 90 ps).
     - Blocks lock_corners
     - Equal charge injection on both sides of the pump and matched up and down timing, static
       offset at most 30 ps at every corner.
     - The pump deck, row pump_offset (the static offset from the net charge a cycle at zero phase
       error, at the window's ends), tt ss ff. The loop bench prints the static offset in lock, row lock_corners. Met, last
       sign-off run.
   * - B6
     - The whole transistor loop took up to 39 CPU minutes a corner.
     - Risks the CI time
     - The two-run loop: a settling run with the oscillator and dividers fitted at the corner, an
       open-loop secant on the whole top, ten transistor cycles from lock after a reference step,
       and the ripple run in lock. Every bench prints its CPU time.
     - Loop bench at tt, ss and ff in the two-run form. Every bench prints its CPU seconds, and
       the CI time is recorded at each landing. Open, pending bench_cpu.
   * - B7
     - The PFD was two dynamic precharge flops, not the NAND-based detector that the specification
       names.
     - Blocks the specification's PFD
     - Static NAND-based three-state detector with a reset delay, reset pulse 150 to 250 ps and
       the charge rising through zero phase error at every corner.
     - The pfd deck, rows pfd_reset and pfd_through_zero, tt ss ff, and the loop bench. pfd_reset is
       Met, last sign-off run, and open at the slow-cold crossing, pending crossings_ss_cold.
       pfd_through_zero takes its status from the last sign-off run.
   * - B8
     - The regulator's rejection (-20.5 dB at 10 MHz) left the rings most of the ripple budget.
     - Blocks supply_jitter
     - A feed-forward sink: a native device of the pass device's length with its gate coupled to
       vdd takes out the current that the pass device's gds lets through. Rejection at 10 MHz at
       most -26 dB at every corner.
     - The ldo deck, row ldo_rejection, and the loop bench's ripple run, row supply_jitter, with the
       onset window printed, tt ss ff. supply_jitter is Met. ldo_rejection is Met once the sink
       went from 30 to 40 um (Design failures, "Regulator rejection at ss after the pump's held
       state").
   * - B9
     - The band bank spanned only 1.24 to 1.35 x, too narrow for the corner spread.
     - Blocks range_low, range_high
     - Caps of 11, 24 and 50 fF a node (about 2 x), sized against the rings' wire loads from a
       floorplan. The drawn rings' extracted loads are in ``doc/rings_floorplan.md``.
     - Osc bench, rows range_low, range_high and band_overlap, tt ss ff, on the extracted rings.
       range_high and band_overlap are Met. range_low is open, pending safiq:spec:range_low.
       Band 0's reach at ss also keeps the logic bench's relock at 600 MHz open, pending
       safiq:spec:logic_bench.
   * - F1
     - A preset from the oscillator deck ran the first loop 1.2 % fast, so the transistor run would
       not start in lock.
     - Blocks model_agreement
     - An open-loop run of the whole transistor top corrects the preset by secant steps to within
       0.01 %, and the model is given the residual.
     - Loop bench, tt ss ff, which prints the secant's residual frequency error and the ten
       transistor cycles' counts and errors beside the model's. Rows model_agreement, tr_counts
       and tr_sign. model_agreement is Met. tr_counts and tr_sign take their status from the
       last sign-off run.
   * - F2
     - The lock detector showed lock on a loop 0.5 % off.
     - Lets lock_time pass on an unlocked loop
     - Lock after eight unchanged windows (256 reference cycles).
     - Logic bench, the S5/F2 scenario, in which loops 0.5 % and 1 % off in both directions must
       never show lock. Met.
   * - F3
     - cal_fail rose for a target in the gap between two bands that the nearer band reaches.
     - Risks calibration_flag
     - The chosen band is counted at the low and high presets, and cal_fail rises only outside
       that measured reach.
     - Logic bench, the F3 scenario (a mid-gap target locks without cal_fail) and row
       calibration_flag (a target beyond band 0 raises it). Met.
   * - F4
     - The pair bench's worst-of-72-codes rule did not fit into the CPU.
     - Risks the CI time
     - The 72 errors are built from the tap pairs at every fine code and the six mux and common
       paths in one transient (``doc/pair_sigma.md``).
     - Pair bench CPU a sample, and the comparison with the direct 72-code sweep on the nominal
       sample (``doc/pair_sigma.md``, "Check against the direct sweep"). Met for the CPU. The
       comparison was made on an earlier core and has not been repeated on this one.
   * - F5
     - Oscillator points at ff took several times their CPU figure.
     - Risks the CI time
     - ff profiled first, window ends from a quadrature start, the middle from the symmetric start,
       shorter read windows, each point's step from an earlier point's period.
     - Osc bench CPU at tt, ss and ff. Open, pending bench_cpu.
   * - D1
     - At ss the regions span 41 to 45 degrees (boundary steps 18 to 25 degrees, pi_dnl 3.65
       LSB). A 2/0.15 um lvt follower needs about 0.77 V of gate drive for the 46 uA of an end
       code's tail, so at vosc about 1.17 V it cuts off near 0.55 V, before the crossing, while
       the weak group, the spring, the floors and the feedback followers stay tail-limited. More
       DAC current then narrows the span (units of 5, 10 and 12.5 uA gave 47, 41.7 and 38.8
       degrees at ss). Followers of 4 um gave 55 to 62 degrees until their source junctions put
       B and D 11 to 19 degrees late.
     - Blocks pi_dnl
     - Class-A early and late followers, with gates AC-coupled from their source nodes and
       biased, because width does not move the gate-drive limit (E3). Any width or junction
       added on a ring node stays within the load budget of band 0 at ss (at least 630 MHz at
       the high preset) and is matched on A/C.
     - Core bench, the region spans (58 to 62 degrees) and row pi_dnl, tt ss ff and at the
       slow-cold crossing. Not built yet. A schematic study met the spans at tt and missed them at
       ss (Design failures, "Class-A followers on the schematic"). The study found that part of
       the span lost at ss came from the DAC's late switches, which ran out of gate drive; they
       are now lvt in the drawn design (Design failures, "DAC late switches short of gate drive").
       Open, pending pi_dnl.
   * - D2
     - pair_skew reads -23.6 to +18.3 degrees, a per-code sigma of 2.92 degrees (tap pairs 1.45,
       mux paths 2.31, restorer and buffer 1.74), against about 0.5 for +/-4. The conclusion
       "out of reach by device area" holds only for two single-ended paths. The specification's
       two muxes pick a complementary tap pair, which allows one pair restorer whose two outputs
       both switch at the pair's crossings.
     - Blocks pair_skew
     - One AC-coupled pair restorer a lane, with cross-coupled inverters between its outputs and
       between the buffers' first stages. The data lane's duty corrector senses dat_p against
       dat_n at the pins and moves the restorer's crossing, so the residual is its offset (about
       0.1 degree a millivolt) and the buffers' mismatch.
     - Pair bench, row pair_skew, 20 samples at tt, with each sample's worst code run with the
       corrector closed and its residual printed. The 300-sample target ``pair-sigma`` is
       recorded once the design is final. Built: the restorers, the paired buffers and the
       corrector are placed in the top, and the pair bench runs the 72 codes with the corrector
       held, then closes it at the worst code. 20 samples at tt (seed 1) read -3.80 to +3.48
       degrees, one sample closing at -5.19 degrees with the trim at its limit. Wider trims moved
       the core bench's INL at ss past its limit and were not kept (Design failures, "Corrector
       trim short of the restorer's spread"). The row's figure at the CI's own draw is the last
       CI run's.
   * - D3
     - At tt the osc bench finds B/D 10.2 to 11.2 degrees late at mid code at 0.6 vdd in bands 1
       to 7, so range_low reads band 7's middle (418 MHz). The early mode inverter (0.84/0.15
       regular NMOS, 0.84/0.35 lvt PMOS) needs about 0.91 and 0.97 V for its 25 uA and gets 7 to
       20 uA at vosc about 0.88 V, while the late inverter, the feedback followers and the late
       floor keep their currents.
     - Blocks range_low
     - Both mode inverters lvt in both halves, about 2 um, each tail-limited down to the lowest
       vosc in use, with the A/C gate load matched.
     - Rings bench at vosc 0.85, 1.0 and 1.2 V, with 0.85 V as a row of the project's own
       (rings_order_low), and the osc bench's grid at each band's floor. The bench and the row
       are built. The drawn rings read 14.0 degrees at 0.85 V at tt (b0 at 104 against 90), and
       the lvt mode inverters are not drawn yet. Open, pending rings_order_low.
   * - D4
     - At ss, 1.71 V and -40 C, a crossing inside the specification's range, the grid breaks at
       the bottom of every band (11.6 to 14.2 degrees), the codes are not monotonic (DNL 5.6,
       INL 4.9 LSB) and band 0 spans 179 to 654 MHz. Vtn + \|Vtp\| of the followers is about
       1.05 V cold, against vosc about 0.83 V at the window's bottom.
     - Breaks the grid and pi_monotonic at a crossing
     - A usable window for each corner and crossing where the grid holds, with the band-search
       presets inside it, and class-A followers where the window is too narrow.
     - Core and osc benches at ss, 1.71 V and -40 C, as rows of the project's own once mended.
       Until then the crossings run lists them. Not built yet, and the crossing is open, pending
       crossings_ss_cold.
   * - D5
     - The coarse-step plot at tt (code 11 to 12) shows dat_p creeping from 125 to 137 degrees
       during the 20 ns overlap, dipping to 122, rising to 161 one cycle after the old tap drops
       and settling to 133 over about 12 ns. That is 5.6 LSB and not monotonic. The restorer's
       self-bias (about 100 kOhm and 105 fF) integrates a whole reference cycle of two ORed taps
       at 67 % duty.
     - Risks the glitch-free coarse step
     - The pair restorer (D2), which holds its state through the overlap so that both edges
       follow the later tap, and a decoder sequence timed for the smallest excursion (E1, E2).
       The B/D rotation by one span is physical, so the excursion is bounded, printed and given
       in the datasheet rather than held to 1 LSB.
     - Core bench driven by the decoder's own sequence, with each boundary's excursion printed,
       and a row of the project's own that no edge at the pins is lost, added or shorter than
       35 % of a period through any boundary. Built: the bench replays a trace of the RTL
       decoder, crosses every boundary both ways and prints each crossing's excursion (row
       boundary_edges, and the excursions in the datasheet). At tt the excursions are 15.6 to
       25.3 degrees up and 19.1 to 28.3 down, with no bad pulse. Met for the row; the
       excursion is printed, as planned.
   * - D6
     - Read independently from the core bench's waveforms, dat_p's phase still moves by 1.0
       degree on average and by up to 4.0 degrees (tt) and 4.9 degrees (ss) between the halves
       of a code's 5 ns read window, 7 ns after the step. The last code of a region then reads
       late and the boundary step large. Two readers of the same waveforms differ by up to 1.7
       degrees a code, and pi_inl at ss reads 2.49 LSB by the bench and 2.58 by the second
       reader, against 2.5.
     - Risks pi_dnl, pi_inl
     - Each code is read once its drift is under 0.5 degrees. The step response of the rings and
       the DAC mirrors is measured and made faster if it is slow.
     - Core bench, its largest in-window drift printed at tt, ss and ff. Built: each code is read
       once dat_p moves by less than 0.5 degrees over its window. The step response of the rings
       has not been made faster. Open, pending pi_dnl.
   * - D7
     - The osc bench reads the grid only at 0.6 vdd, 0.78 vdd and vdd - 0.2 V. Band 7 at tt
       misses by 0.2 to 1.2 degrees at 0.6 vdd (238 MHz) and holds at 0.78 vdd (418 MHz), while
       the loop's own 400 MHz point is band 7 at about 0.77 vdd, beside the point that holds.
     - Risks range_low
     - Each band's grid floor found on vctrl (by a secant on the grid error, E5), and range_low
       taken from the floors.
     - Osc bench, each band's floor and ceiling printed and row range_low, tt ss ff. Built: the
       floors and ceilings by false-position steps from the fixed points, the grid judged on all
       twelve nodes. Met.
   * - D8
     - Every bench starts the core with vosc already up and an initial condition on the nodes.
       On silicon vosc rises through the followers' dead zone with only the cross-coupled and
       mode inverters acting, and the mode inverters are weakest at low vosc. An earlier core
       settled in the reversed order at ff (a0 to b0 227 degrees for 90 ns), which would lock
       and run the codes backwards.
     - Risks reversed phase codes after power-up
     - The core must settle in the forward order from vosc = 0 on the sequencer's ramp.
     - A start bench at ss cold and at ff, with a0 to b0 between 0 and 180 degrees as a row of
       the project's own. Built: row start_forward on the start bench, ss and ff at -40 C, with
       vctrl driven to the middle preset in 160 ns. ``make start`` runs the same bench on the
       filter's own preset for 1 us, outside CI (``doc/crossings.md``).
   * - E1
     - At 600 MHz with both taps on, P = old OR new and N likewise are both high for 240 degrees,
       so P - N is exactly zero for 60 degrees twice a cycle (278 ps). The restorer sees only its
       offset there, so its edges follow the first or the last tap, or one edge each (a 60 degree
       pair error). The fine code's 11-unit jump turns B and D back by a span over about four
       ring cycles (a time constant of about 3.6 ns), while the mux switches within one edge, so
       no switch time keeps the excursion under half a span.
     - Risks a 60 degree pair error at a coarse step
     - The restorer holds its state through zero difference (hysteresis from its cross-coupled
       outputs), so both edges follow the later tap. The excursion is bounded by half a span
       with the drop timed near the middle of the rotation, printed and given in the datasheet,
       and the pins show no lost, extra or runt edge.
     - Core bench, the boundary figures, driven by the decoder's own sequence. Built with the
       pair restorers in the top (D5 for the figures). At block level the pair_lvl deck runs the
       restorer through a 12-cycle overlap into a tap pair 60 degrees later with no lost, extra
       or short edge (row pair_overlap_edges). Met at tt for boundary_edges; the largest
       excursion, 28.3 degrees on a crossing down, is just under half a span.
   * - E2
     - safiq_phase_dec holds the old and new selects for a reference cycle (20 ns), drops the old
       one and moves the fine code from 11 to 0 a reference cycle later. For those 20 ns the
       output sits on the new tap with the old fine end, about 48 degrees late at tt. The core
       bench moves the fine code at the instant of the drop, so no bench sees the logic's order.
     - Leaves the coarse-step order untested
     - The decoder asserts the new select, drops the old one and moves the fine code in one short
       sequence timed for the smallest excursion, and the core bench drives the core with that
       sequence.
     - The decoder's Icarus test, which must check the new order and timing, and the core
       bench's boundary figures. Built: the select and the fine code move on the same reference
       edge, because the next edge the logic has is 10 or 20 ns later, and the mux's retiming
       flops make the new tap a ring cycle before they break the old one. The Icarus test checks
       one cycle a boundary, a single tap at every edge and t at the opposite end. A scratch run
       with the select a ring cycle after the fine jump lowered the largest excursion only from
       28.3 to 26.1 degrees (crossings down better, up worse). Met.
   * - E3
     - Each A/C node gates four early and late followers and two mode inverters. Followers from 2
       to 4 um and mode inverters from 0.84 to 2 um add about 3 um2 of gate a node, twice what
       the rejected mux widening added (1.5 um2), which took band 0 at ss from about 650 to
       580 MHz at the high preset, where the band search needs 600. A follower's N half also
       cuts off at a Vgs of about 0.62 V whatever its width, and at the crossing (vosc 1.17 V) it
       gets about 0.585 V.
     - Risks range_high at ss and the band search at 600 MHz
     - Class-A followers (AC-coupled, biased gates) as the first repair, mode inverters sized
       only for their tail at the lowest vosc, and a ring-node load budget that keeps band 0 at
       ss at or above 630 MHz at the high preset.
     - Osc bench, band 0 at ss at the high preset printed, and the core bench's region spans.
       Not built yet.
   * - E4
     - safiq_dcc's 2/1 um lvt input pair gives about 10.9 mV of offset and its mirror 3.4 mV with
       the kit's coefficients, 11.4 mV in all, about 1.14 degrees at the pins' 10 mV a degree,
       against 0.3. The residual is the same at every code, so the row's sigma is then about 1.2
       degrees and the row reads about +/-3.5 degrees plus the mean, which passes 4 in only some
       seed sets. Its DC gain of 44 also leaves about 0.45 degrees per 0.2 V of trim, which
       varies with the code.
     - Risks pair_skew
     - Input devices sized for about 3 mV (about 38 um2 each in pfet_01v8_lvt, or a regular NMOS
       pair of at least 4 um2 with a matched mirror), and enough DC gain that the largest trim
       over the 72 codes costs under 0.1 degree.
     - Pair bench, the corrector's residual printed in every sample. The dcc deck, rows dcc_duty and
       dcc_swing, tt ss ff. Built at block level: a 5/2 um NMOS pair with a 12/3 um PMOS mirror,
       1.87 mV of offset sigma by the kit's coefficients, DC gain about 149. Met on the dcc deck.
       The pair bench prints the corrector's residual, its trim and whether the trim sits at its
       limit in every sample.
   * - E5
     - Bisecting each band's grid floor to 5 mV adds about six osc points a band (about 20 CPU
       minutes a corner). A start from vosc = 0 needs about 0.9 us of core (the filter preset
       alone takes 630 to 790 ns), 11 to 15 CPU minutes a corner, and a pair bench of 8 minutes
       a sample is 160 CPU minutes. With the band-bit fault's osc rerun that is about 190 CPU
       minutes on top of the 300 behind the 65-minute CI, about 105 minutes in all.
     - Risks the CI time
     - Each floor by a secant on the grid error from the bottom and middle points (or one slow
       downward ramp of vctrl read continuously), the corrector closed at one code a sample, and
       the start bench timed at ff first and shortened before it becomes a row.
     - Every bench prints its CPU seconds, and the CI time is recorded at the landing, under 90
       minutes. Built for the floors (false position with the kept end's weight halved, three steps
       at most, each step's bands as two decks side by side), the start bench (vctrl driven to the
       middle preset in 160 ns, timed at ff first) and the corrector closed at one code a sample. The pair bench's held sweep of the 72 codes takes 9 to
       14 CPU minutes a sample, so the benches' CPU is open, pending bench_cpu.
   * - G1
     - Regions of 47.6 to 55.0 degrees at ss (pi_dnl 2.11). Every DAC, floor, spring and feedback
       tail copies one V/R current, about 0.80 of tt at ss and 1.24 at ff, while the pull that they
       work against is drive-limited.
     - Blocks pi_dnl
     - The DAC's reference follows the followers' drive. The review asked for a shorted ring
       inverter on vosc. The unit sweep (G2) showed that the reference must fall at ss, to about
       0.66 of tt, where a shorted ring inverter rises to 1.35 and collapses at ss cold, so a
       long lvt NMOS on full gate drive from vdd with one V/R unit beside it was tried, with the
       DAC's units sized to the fine curve (Design failures, "Span against the DAC's
       reference current").
     - Core bench, rows pi_dnl, pi_inl and pi_monotonic and the region spans, tt ss ff, and the
       osc bench's grid at ss. Tried: it met the pi rows at every corner, but the osc bench at ss
       lost the grid at the window's bottom, so it is not in the design. Open, pending
       safiq:spec:pi_dnl and b1_fine_span.
   * - G2
     - The rule that more DAC current narrows the span (D1) was measured with the old late
       switches, which passed 55 % of the late current at ss.
     - Decides the fix of G1
     - The unit sweep again with the lvt switches, before any follower change.
     - Core bench at tt, ss and ff with the whole reference at 0.8 and 1.25 of its current, recorded
       in Design failures, "Span against the DAC's reference current". Done: more current still
       narrows the span at every corner.
   * - G3
     - Held errors of -14.8 to +10.8 degrees against a trim of about 9.6 degrees, four samples of
       20 at the trim's limit. The pair restorer's input pair, loads, converters and mirrors are
       2/0.15 and 1/0.15 um, about 45 to 55 mV input-referred.
     - Risks pair_skew
     - The restorer's first stage with several times the area at the same W/L, its caps set to
       keep the coupled swing and the hysteresis, and the spread split by a run with the
       restorer's mismatch off.
     - Pair bench, 20 samples at tt, the held errors and the trim's limit printed in every sample.
       Tried: the restorer's first stage at four to nine times the area narrowed the held spread
       to the target, but its closed loop did not settle at four samples' end-of-region codes and the
       mux's rise spread missed at ss (Design failures, "Pair restorer's held spread"). Not in
       the design, pending pair_trim_range.
   * - G4
     - pair_skew is read at the code whose held error is largest, and the corrector removes the
       common part, so another code can be worse once closed.
     - Risks pair_skew
     - Close at the held worst code and at the two codes furthest from the sample's mean held
       error, and take the largest.
     - Pair bench, each closed code printed in every sample. Tried with the resized restorer and
       not in the bench yet, since the loop did not settle at some of the extra codes (Design
       failures, "Pair restorer's held spread"). Pending pair_trim_range.
   * - G5
     - boundary_edges cannot see the excursion: a forward jump of a whole span stretches a pulse to
       about 67 % of a period, inside its bounds.
     - Risks the glitch-free decoder
     - A row of the project's own on the core bench's largest boundary excursion, at most half a
       span (30 degrees).
     - Core bench, row boundary_excursion, tt ss ff. Built, not met, pending
       safiq:spec:boundary_excursion.
   * - G6
     - Figures without their run: the datasheet predated the placed pair restorers, the pending
       list's figures named no commit, and the README and this table disagreed on bad pulses.
     - Risks every claim
     - Every figure names its run's commit and folder, and the datasheet is regenerated from the
       last CI of the commit that lands.
     - README, datasheet and pending list. Done for this landing's figures.
   * - H1
     - No div2 port on safiq_top, so the gain count read 0 and chose icp code 3 (42.8 degrees at ss).
     - Risks phase_margin
     - div2 port, buffered from qb.
     - Rows logic_top_wiring and tr_div2_counts. Met, last sign-off run.
