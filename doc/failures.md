# Design failures

Each entry is a design that failed in simulation, with its cause and the fix.

## Regulator supply rejection short of its budget (fixed)
vosc/vdd at 10 MHz came out at -20.5 dB at tt (-19.2 dB at ss, -21.3 dB at ff) against the -26 dB
budget, with the real filter on the gate (regulator AC bench). The gate network is not the limit.
The gate reaches about -35 dB at 10 MHz, but the pass device's drain conductance leaks the rail
to vosc at gds/(gm + gmb), about a tenth at L = 0.59 um. A longer device gains about 1 dB and
breaks the 0.3 V drop at ss. A cascoded native is starved of headroom and follows the rail at
-4 to -6 dB. A feed-forward sink fixed it: a 30 um native device at L = 0.59 from vosc, its gate
coupled to vdd through 2 pF and held by a 195 k poly resistor, draws the rail's share of the pass
device's drain current back out. The ldo bench gives -34.1 dB at tt, -30.8 at ss and -40.8 at ff at
the middle of the window, and -26.7 dB at ss at the window top.

## Native device model bin
The nfet_03v3_nvt threshold is about 0.3 V higher from L = 0.6 um up than just below it, so the
regulator's drop jumped. The pass device is drawn at L = 0.59 um.

## Filter preset too slow and low
The first preset divider (300 ohm units, 20 um switch) settled in 0.80 us at tt, too close to the
1 us slot at ss, and its taps sat at 0.766 and 0.837 vdd because of switch resistance. 245 ohm
units, a 40 um switch on the C1 node and wider gating switches give 0.73 us at ss and taps of
0.771 and 0.850 vdd. The low tap added later (0.71 vdd) took 686 ns at ss with 60 um, so the C1
switch is now 80 um (641 ns at ss on the regulator bench).

## Follower tails at minimum length
The first follower tails (1/0.3 nfet_01v8 and 2/0.15 pfet_01v8) came to about 5 % and 9 % of current
sigma by Pelgrom with the kit's coefficients, which spread the fine steps of every sample. The tails
are now 4 um2 each, off the ring nodes: nfet_01v8 at 3.36 mV um over 2 um gives 1.7 mV, times gm/ID 8
at 24 uA 1.3 %, and pfet_01v8_lvt at 10.9 mV um over 2 um gives 5.4 mV, times gm/ID 6.5 3.5 %
(models_global.spice, sw_mm_vth0). The P tail stays at L 0.5 because its master sits on vosc: at L 1
it would need Vgs 0.95 V at 6 uA/um and push the N mirror under it into triode at vosc 1 V
(tables/pfet_01v8_lvt_gmid.csv).

## Interpolating followers with sources 180 degrees apart
With the early group from a_j and the late group from c_j into b_j, the two pulls cancel at mid code
instead of interpolating. At the late end (k of 10 to 12) nothing links A to B, and the late
follower c to b with the feedback follower b to c forms a two-ring loop that pulls B into phase
with C (b0 at 181 to 206 degrees). A fixed early floor of 4 units and a late floor of 1 unit in the
DAC keep both groups conducting at every code.

## Quadrature loop running backwards
A follower pulls its destination toward its source whether the source leads or lags, so the
four-ring loop is as stable with B leading A as with B lagging. Symmetric starts settled reversed
(b0 at 243 to 275 degrees). One weak inverter from a(j+1) and one from c(j+2) into each b(j) sit 30
degrees either side of the wanted b(j) and 150 degrees away in the reversed mode, which removes that
mode. About 80 symmetric starts over bands, supplies, codes and corners then all settled with b0
lagging a0. The inverters cost span (about 39 degrees instead of 53).

## Rings stuck in the symmetric state
With cross-coupled inverters of 0.42/0.5 um the rings stayed at A = C = B = D for 50 ns in most
bands. They are now 1/0.3 um (N) and 1/0.35 um (lvt P), and every start reaches quadrature within
25 ns.

## Ring-domain gates on regular PMOS
At vosc = 1.05 V, pfet_01v8 gives 28 uA/um, so the mux's three-high PMOS stack never pulled its node
above 0.5 V. The and-or-invert gates now take inputs in pairs (two-high stacks) on lvt PMOS. The
ring inverters use pfet_01v8_lvt for the same reason.

## Mux retiming that drops an edge
With each input's enable taken from its second flop, a select step from input c+1 down to c whose
edge lands between the two inputs' falling edges leaves neither input enabled for 300 degrees, and
one output edge is lost. The enable flop is now set from the synchroniser stage and cleared only
from the second flop, so the new input is enabled before the old one is dropped.

## Level restorer skew
With the trip inverter at n 0.6 / p 1.2 um, rise and fall delays differed by up to 14 ps, because
the feedback resistor holds the input at the average of the output (vdd/2), not at the inverter's
trip point. p 1.4 um puts the trip point at vdd/2, and the skew is within 8 ps at tt, ss and ff.

## Pump current collapse and bias mirror headroom
The regular PMOS steering switch with its body at vdd ran out of overdrive above vctrl = 1 V, so the
up current collapsed. The switch was moved to lvt with its body on its source; the steering switches
have since become regular pfet_01v8 again at 3 um (see the pump's charge injection below). In the bias, the regular PMOS
diode needed 1.44 V and pushed the follower into triode, so the turn-around is lvt. Mirror outputs
of different widths landed in different model bins and differed by 5 %, so every mirror is built of
identical units with m.

## Pump static phase offset
The first pump delivered -13 fC a cycle at zero phase error, about -160 ps of static offset, and in
the loop it settled 600 to 800 ps off. Up and down pulses differed by 74 ps because the up inverter
drove PMOS switch gates five times larger than the down one, and up/down current mismatch reached
-10.7 % at vctrl = 1.6 V. The steering switches now have equal gate area, both vctrl-side switches
are driven from inverters (a pass gate gave a slow dn edge and +7 fC), and an error amplifier holds
the dump node at vctrl by setting the sink's gate, so up equals down where the current is used. The
offset is now -0.4 fC (-6 ps) at 1.2 V at tt.

## Pump enable transient
With cp_en cutting the mirror and pulling the sink's gate low, the pump needed about 100 ns after
release to re-acquire, and delivered net up current meanwhile. In the loop, vctrl rose for 150 ns
while the reference asked for less, and the 1 ns step ended 880 ps on the other side with a slow
tail. cp_en now opens only the paths into vctrl through two release switches, so the sources and the
dump amplifier run all the time and the release is clean (pump release deck: no charge before
release, 1 ns times Icp a cycle after).

## Pump latched at power-up and slow bias start
The first operating point left the sink's gate at 1.78 V with 2 uA tails in the amplifier, which
needed over 500 ns to recover. Tails of Icp/8, a larger bias OTA tail and a smaller compensation cap
bring Icp within 5 % in 62 ns at tt and 85 ns at ss.

## Lock count flipping between 11 and 13
The first lock measurement counted output edges between reference edges. In lock a clk_p edge sits
within a few picoseconds of the reference edge, so the count flipped between 11 and 13 and a locked
loop scored a full period. Output cycles are now counted between the output edges nearest each
reference edge, which still catches a missing or extra edge.

## Loop preset off by 7 MHz
Presetting vctrl from the oscillator deck alone left the loop 1.2 % fast, because that deck does not
see the restorer, buffer and divider loads or the idle pump's kicks on vctrl. The 1 ns step then
ended in a slow tail set by R1 C1 (about 650 ns). The loop bench now measures the divided clock in a
first open-loop run and corrects the preset before placing the reference.

## B and D late against A and C in the whole loop
In the loop bench at tt, a0 to b0 is 121 degrees at mid code, where the core bench gives 94 degrees
at 1.0 V. The likely cause is load: every B/D node drives two data-mux inputs with their enable
flops, while the A/C nodes drive only the clock muxes' gates, so B and D run slower. Not fixed yet.
The A/C nodes need an equal dummy load, or the flop clocks need a buffer, before the core bench can
centre the fine range.

## Pump release switches off at the window ends
A lone pfet release switch is off at vctrl = 0.3 V and a lone nfet at vdd - 0.2 V. With the pfet,
up_out floated at 0.3 V and the pump gave -4.8 fC a cycle (-150 ps). The release switches are now
transmission gates, with copies on the dump side so that both paths drop the same voltage.

## Dump amplifier offset
The amplifier's L = 1 folding mirrors left the dump node 17 mV under vctrl at 0.3 V, about -2.4 fC
a cycle through the overlapping switches. L = 4 mirrors bring it under 4 mV at every corner and code.

## Charge on the switch drains
The steering pairs crossed at mid-rail, so both switches of a pair were off for a moment and the
charge on the source and sink drains went to vctrl or to the dump node depending on vctrl, about
-50 ps of offset. Drivers that close the vctrl-side switch before the dump-side one opens (and open
it after) fixed it. The first such drivers shrank the dump-side gate pulse to 0.2 to 1.1 V, so that
switch never opened, and the stretch was moved to the vctrl side, branched off the reset delay chain.
The steering switches went from 10 to 3 um, because the nfet's channel charge alone was several fC.

## PFD gain step at zero
With one pull-down stack in the four-input reset NAND, its output fell 10 to 20 ps sooner when one
input arrived last than when the other did, so the detector's gain jumped at zero phase error. The
reset gate now has two stacks in opposite input order.

## Pump pulse widths moving with the tolerance
At ngspice's default reltol, pulse widths moved by 10 ps from cycle to cycle, about 0.5 fC of
error, which is the size of the offset being measured. The detector bench runs at reltol = 1e-4
and the pump bench at 1e-5 (see the pump mismatch below).

## Pump mismatch at the top of the window (fixed)
At vctrl = vdd - 0.2 V at ss the up source runs out of headroom and up/down mismatch was 6.0 %
against 5 % (5.02 % at tt at 0.3 V). A 1 pF dump capacitor gave 6.07 % and 60 um source units
7.77 %. Both currents there are 0.75 to 0.8 of their value at 0.3 V, and the model takes the
measured currents. The pump bench then read 4.29 % at tt, 6.89 % at ss and 5.46 % at ff, worst
over its points and codes.

Most of that was the simulator. The bench takes each current from the charge of a 100 ps longer
pulse, about 2 fC, and at reltol = 1e-4 that charge was off by up to 0.1 fC. At ss, window top,
code 0, the same cells read -6.89 % at 1e-4, -1.08 % at 1e-5 and -1.14 % at 1e-6. Quick runs at
1e-4 had also scattered by several percent between neighbouring sizes (release switches at three
times their width gave -8.2 % at ff, window top, code 0, and at twice their width +0.5 %), which
is what pointed at the tolerance. The pump bench now runs at 1e-5, and with the release runs
below it takes 180 CPU seconds at tt against 51 before. With the cells as they were it reads
1.39 % at tt, 2.25 % at ss and 1.76 % at ff.

With the present cells (the hold switches below and the new reset delay) it reads 2.34, 2.23 and
2.21 %, and the offset 14.2, 11.7 and 18.5 ps, worst over the points and codes. Three sizes were
then tried at ss and ff with the pump bench:

| Attempt | Mismatch ss | Mismatch ff | Offset ss | Offset ff |
|---|---|---|---|---|
| present sizes | 2.23 % | 2.21 % | 11.7 ps | 18.5 ps |
| release switches, copies and dummies at twice the width | 3.52 % | 3.05 % | 9.7 ps | 17.5 ps |
| source units 80/2 um, tails 40/2 um | 2.29 % | 2.68 % | 27.1 ps | 31.3 ps |
| source units 80/1 um, tails 40/1 um | 2.04 % | 2.75 % | 25.7 ps | 31.5 ps |

None gains enough to pay for it, and the wider or longer sources push the offset over 30 ps at
ff, so the present sizes are kept.

## PFD reset pulse at ff (fixed)
The minimum pulse was 149.7 ps at ff against 150 to 250 ps (191.5 at tt, 249.3 at ss). Reset
resistors of l = 0.5, 2 and 3 um gave 136/175/229, 144/-/241 and 149.7/191.5/249.3 ps (ff/tt/ss).
The ss-to-ff ratio of 1.67 left no room in the range, and a longer resistor only moved the pulse,
because the added delay also spread 1.58.

Measured edge by edge, a falling nfet edge spreads 1.9 to 2.1 from ff to ss, a rising pfet edge
about 1.45 and the poly RC 1.35. In the old loop the resistor's slow ramp was caught by the
falling nfet edge of rd, which took most of the spread back. Two other routes were checked and
dropped. A delay fed from safiq_bias would track no better, because Icp itself spreads 1.58 (25.4
uA at ss, 40.0 at ff, pump bench). The xhigh_po resistor carries a negative temperature
coefficient in its model, but in ngspice it reads 1.34 from ff to ss like high_po, so the
coefficient does not act.

Attempts, each with the resistor length interpolated from two lengths in the detector deck:

| Attempt | ff | tt | ss |
|---|---|---|---|
| rd driver 3/6 um | 151.5 ps | 192.3 ps | 248.0 ps |
| x stacks 3 um, rd driver 3/6 um | 155.4 ps | 193.9 ps | 244.7 ps |
| x stacks 3 um, resistor on x caught by a pfet edge, rd nfet 8 um | 161.1 ps | 199.6 ps | 238.6 ps |

The last one is kept with l = 11.3 um. The detector bench reads 160.6 ps at ff, 199.4 at tt and
239.1 at ss, with no dead zone over 1 ps and the charge rising through zero at every corner.

## Pump state while the pump is held off (fixed)
With cp_en low the detector still pulses, and the pump's currents steered into the open release
switches, so the sink and the dump amplifier left their balance (at tt the dump node sat at
0.62 V against vctrl at 1.26 V). At release vctrl stepped by -3.6 to -4.6 mV at tt, and the first
transistor step run read 185 ps off by its second cycle. The dump-side copies of the release
switches were switched by cp_en too, so neither current had a path and the amplifier railed.

The pump bench now holds cp_en low for five detector cycles and releases it at 115 ns, between
edges, and prints the change of vctrl from 0.5 ns before to 4.5 ns after (release_step_mv, worst
over the window's ends and middle). With the old cells it reads 6.70 mV at tt, 6.77 at ss and
5.59 at ff. Attempts at tt, code 0:

| Attempt | Step at 0.3 V | Middle | vdd - 0.2 V |
|---|---|---|---|
| copies always on, hold switches 10/5 um from up_out and dn_out to dump | 0.75 mV | -0.33 mV | -3.90 mV |
| as above, dummies on vctrl for the release switches' channel charge | -1.25 mV | -0.87 mV | -0.61 mV |
| hold switches 4/2 um, cp_en buffered, hold switches opening after the release switches close | 0.00 mV | 0.07 mV | 1.75 mV |
| hold switches 4/2 um opening first, release switches and dummies two and three inverters late | -0.26 mV | -0.09 mV | 0.14 mV |

The first one kept dump within 3.5 mV of vctrl, but the release pfets draw about 30 fC from vctrl
as they turn on at the window top, and the nfets as much at the bottom. While the hold and release
switches were both closed, vctrl and dump traded charge during that step. The last one is kept,
and the pump bench reads 0.25 mV at tt, 0.23 at ss and 0.26 at ff. The loop bench's transistor runs
still take the pump's and detector's state from the settling run, which is no longer needed.

## Rings in the reversed mode at ff
On an earlier core (band 7 at vctrl 1.137 V at ff) a symmetric start settled with a0 to c0 at 177
degrees and a0 to b0 at 227 degrees, 5 % slow, and stayed there for 90 ns. The present core has not
shown it, and every open-loop run of the loop bench now fails on a wrong order.

## ISF kicks read against an ideal clock
The kicks' phase shifts first came out rising steadily from 0.006 to 0.065 rad over the run. The
ring's frequency crept by about 0.1 % over 240 ns at ss (604.25 to 605.09 MHz), and that drift was
read as phase. A second, unkicked core in the same deck cost ten times as much a nanosecond. The
kicks now alternate in sign and each shift is taken from a second difference, which cancels a
steady drift.

## NAND PFD with no operating point at both inputs low
With ref and fb both low, ngspice found no operating point for the static NAND detector inside the
pump's fit deck, and one tt deck ran 17 CPU minutes before it was stopped. The decks start with
both inputs high.

## Oscillator pre-runs
A rough pre-run to find each oscillator point's period made the model bench's oscillator part
slower (378 to 450 s at ff), because every run pays a 2 to 3 s operating point and the cost follows
simulated time more than step size. Each point's step now comes from the period of an earlier,
faster point.

## Ripple read restarted at a finer step
Restarting the ripple run at 200 steps a cycle (8.3 ps) from the 33 ps run's state moved the rings'
frequency by about 0.06 %, and at tt the PFD error drifted 96 ps across the read, which then gave
100 ps of supply jitter. Continued at 33 ps from the same state, it read 33 ps. The ripple run keeps
one step of 33 ps (50 steps an output cycle) for the onset and the read.

## Band bank too narrow
The first bank's 16.8 fF a node against about 65 fF of node load spanned only 1.24 x at ff and
1.35 x at ss, so 400 MHz at ff needed band 7 near the followers' dead zone. Caps of 11, 24 and
50 fF a node, each switch sized so that omega R C stays at or below 0.1 at the top of the fastest
band that uses it at ss, span 1.8 to 2.35 x.

## Restorers left open in the oscillator deck
With the restorers driving nothing, their edges were a few picoseconds long and ngspice needed about
twice the Newton iterations at ff (25,427 against 11,410 for 30 ns of band 0). The osc bench loads
them with their buffers, 25 fF pins and the two divide-by-2 stages, as in the top.

## Slow escape from the symmetric start
Band 4 at tt was still at 154 degrees a0 to b0 after 20 cycles from the symmetric start (117 at
the end). The osc bench checks the drift of a0 to b0 between the halves of its window and repeats a
run with twice the settling when it moves by over 2 degrees. The symmetric state also runs about
13 % slower than quadrature at ss, so the bench's period estimates carry a margin of 1.25.

## Pair skew from the mux paths and the restorers
The pair_skew row needs the pair error at the worst of the 72 codes within +/-4 degrees as mean plus
and minus three sigma over 20 mismatch samples at tt. Before any repair the pair bench read a mean of
-2.63 and a sigma of 6.98 degrees (-23.6 to +18.3), with a per-code sigma of 2.92 degrees split into
tap pairs 1.45, mux paths 2.31 and restorer and buffer 1.74. A mismatched mux input changes the duty
cycle that the AC-coupled restorer gets, and the self-biased restorer turns duty into delay (about
0.68 degrees a percent of P/N duty difference). The restorers also need about 14 ring cycles to
recover after a coarse step, when both taps are enabled for a cycle, and the pair bench waits 15
(measured on the self-biased restorer).

Three repairs were tried, each run as `signoff sim signoff/safiq.toml pair --corner tt --samples 20`
(seeds 1 to 20, extracted rings) and summed with `benches/pair.sh summary`.

| Attempt | Mean | Sigma | Mean +/- 3 sigma | Per-code sigma (tap, mux, restorer and buffer) |
|---|---|---|---|---|
| None | -2.63 | 6.98 | -23.6 to +18.3 | 2.92 (1.45, 2.31, 1.74) |
| Restorer trip inverter 4x wider | -1.02 | 6.93 | -21.8 to +19.8 | 2.70 (1.45, 2.33, 1.27) |
| Mux gates 2x wider | -2.67 | 6.40 | -21.9 to +16.5 | 2.57 (1.47, 1.63, 1.73) |
| Replica-biased restorer, 4x trip inverter | 1.02 | 6.39 | -18.2 to +20.2 | 2.66 (1.45, 2.33, 0.95) |

- The restorer's trip inverter went from 0.6/1.4 um to 2.4/5.6 um at L 0.15. Only the restorer part
  fell, and by less than half, so about 1.4 degrees of it was the trip inverter's offset and about
  1.1 degrees comes from elsewhere (the mux's duty error, the output inverter and the buffer).
- Every device of safiq_mux_gates was made twice as wide, on the clock lanes as well so that all
  twelve ring nodes keep the same load. The mux part fell by 1/sqrt(2), but the heavier ring nodes
  moved 600 MHz from band 2 into band 1. The osc bench read range_low 391.5 and range_high 807.3 MHz
  at tt (418.2 and 901.2 before) and range_high 613.6 MHz at ss (686.5 before). On a straight line
  from the window's middle to its top, band 0 at ss then gives about 580 MHz at the high preset
  (1.454 V), where the band search needs 600. This change was not kept.
- The restorer's bias resistor now returns x to a shorted copy of the trip inverter instead of mid,
  on top of the wider trip inverter. The restorer part fell from 1.27 to 0.95 degrees, but the total
  hardly moved. Most likely the self-biased restorer had also cancelled part of the mux's own delay
  error, which the replica bias no longer does. The copy draws about 70 uA a restorer at tt (0.5 mW
  for the four), the clock lanes share the restorer, and the core, model and loop benches were not
  run with it, so the schematic keeps the self-biased restorer.

Pelgrom scaling holds where it was tried, so the row can be costed. Over these runs the row's sigma
is 2.4 to 2.6 times the per-code sigma, because each sample's worst code is taken with its sign, so
+/-4 degrees needs a per-code sigma of about 0.53 degrees (the 0.7 of the review's budget gives
about +/-5.3). The tap pairs alone (1.45 degrees) would give about +/-11, and bringing them to 0.53
needs about 7.5 times the area in the ring and follower devices even with every other part at zero.
With about 0.3 degrees for each of the three parts, that takes some 60 times the mux area, 20 times
the trip inverter area and 23 times the ring area, while twice the mux area already costs 73 MHz
of range_high at ss. The row is out of reach by device area. It needs a pair whose two edges share
their path from the taps onwards, for instance both edges taken from one mux and one restorer with a
complementary output stage held at 50 % duty by a duty-cycle corrector. Then the tap pairs and mux
paths drop out, and only the split stage and the corrector's offset remain. That circuit has not been
simulated.

## Band 0 short of 600 MHz at ss
After every ring node got the same mux and tap load, band 0 reached only 555 MHz at ss with vctrl at
the window's top (vosc 1.30 V), and at tt 600 MHz lay above the middle preset of band 0 (582 MHz), so
the model bench at ss found no band for 600 MHz. Single runs of the core at ss, band 0, vctrl 1.51 V:
a pass device twice as wide gave 592 MHz (vosc up 54 mV), nfet_01v8_lvt at L 0.3 in the rings 630 MHz,
nfet_01v8 at L 0.15 698 MHz. With L 0.15 band 7 at the window's bottom at ff rises from 263 to
336 MHz, so the ring NMOS now runs at L 0.15 and the range rows are re-run on every bench.

## Fine span lost to the faster ring (open)
With the ring NMOS at L 0.15 the coarse regions span only 44 to 45 degrees at ss, 49 to 52 at tt
and 49 to 50 at ff (core bench), so every boundary steps by 13 to 20 degrees and pi_dnl reads 2.0
to 3.0 LSB. Attempts, each a core bench run on the schematic:
- More DAC current made it worse: units of 10 and 12.5 uA (7.5 now) gave 41.7 and 38.8 degrees at
  ss, and 5 uA gave 47. At 2 um the followers, not their tails, set the pull.
- Followers of 3 and 4 um in the early and late groups gave 55 and 62 degrees at ss. With 4 um the
  fine curve became an S (middle steps of 10 degrees); a mode spring of 7 and 2 units and DAC units
  weighted to the phase curve (5 5 4 3 2 2 2 2 2 3 4 cells) then gave pi_dnl 0.30, 0.65 and 0.99 LSB
  at ss, tt and ff. Those runs kept the 2 um devices' junction areas on the wider followers. With
  the areas of a 4 um device the B/D nodes, each the source of four early and late follower devices,
  carry more junction than the A/C nodes, a0 to b0 at mid code moved to 101 to 109 degrees at tt and
  ss, pi_dnl read 1.02 and 1.41 LSB, and the osc bench found the grid broken at the window's ends of
  bands 0 to 4 at ss (band 0 held it only up to 386 MHz).
- Feedback followers widened to 4 um as well, to give the A/C nodes the same junctions, spread the
  regions to 65 to 68 degrees and moved a0 to b0 to 106 to 113 degrees.
- Off lvt devices with 2.32 um2 of n and of p drain on each A/C node, to match the B/D junctions,
  overshot: a0 to b0 at mid code 68 to 70 degrees at ss and ff, pi_dnl 1.64 and 1.60 LSB.
The rings keep 2 um followers, the 6 and 2 unit spring and equal DAC units, so the osc rows hold and
pi_dnl stays open. The next step is a follower layout whose source junction on B/D matches the
gate and junction load on A/C, tuned on the extracted rings.

## Ring noise of the faster core (open)
With the ring NMOS at L 0.15 the model bench's ISF run reads the rings at -93.8 dBc/Hz at 1 MHz at
ss (the architecture's target is -99), and 600 MHz now sits in band 0. The jitter estimate is
9.8 ps rms against 12 (met) and the 9 ps stretch goal (missed); the ring term alone is 9.4 ps.
With the drawn rings (extracted) the model bench reads 9.7 ps, the rings 9.3 ps at -93.9 dBc/Hz.

## Wiring loads of the first drawn rings
The first drawing put every NMOS input above one node channel and its PMOS twin below it, all 54
twins in one 92 um row. Each twin crossed the channel twice (gate and node stubs), and every node
track ran the full 92 um. Magic's extraction gave 42 to 46 fF of wiring a node against the 18 fF of
the floorplan, three quarters of it coupling to other ring nodes. On that extraction band 0 topped
out at 569.7 MHz at ss (osc bench, against 600) and the core bench read pi_inl 2.63 LSB at ss
(against 2.5) and pi_dnl 3.72 and 3.97 LSB at tt and ss, the regions spanning 40 to 45 degrees.
The rings are now drawn as inverter-like twin columns on both sides of the channel, so that each
twin reaches the channel with one stub a net and the tracks are half as long, and the lower twins
cross on met3. That gives 28 to 34 fF a node, band 0 at 627 MHz at ss, and pi_inl 1.71 and 2.05 LSB
at tt and ss with the spring then in use (6 and 2 units). The ring devices have since been made
15 % wider (next note), and the loads are now 29 to 35 fF.

## Ring order of the drawn rings
On the second drawing the rings bench read 10.8 degrees at ff, with B/D 8 to 11 degrees early at
vosc 1.2 V and 5 to 9 degrees late at 1.0 V at every corner. The spring sets the early side, and the
1.0 V side hardly moves with it. Rings bench runs on the extraction, worst node at tt, ss and ff:

| Spring, early and late units | Worst error (degrees) | Core bench |
|---|---|---|
| 6 and 2 | 10.77 (ff, 1.2 V) | pi_dnl 1.93 and 2.34 LSB at tt and ss |
| 7 and 3 | 9.12 (tt, 1.0 V) | regions 43 to 47 degrees at tt and ss, pi_dnl 3.12 and 3.41 LSB |
| 6 and 3 | 9.75 (tt, 1.0 V) | pi_dnl 2.97 and 3.26 LSB at tt and ss |
| 5 and 3 | 10.23 (tt, 1.0 V) | not run |
| 5 and 2 | 9.96 (ff, 1.2 V) | pi_dnl 2.28 and pi_inl 1.85 LSB at ss |
| 4 and 2 | 9.93 (tt, 1.0 V) | not run |
| 4 and 1 | 16.42 (ff, 1.2 V) | not run |

Early and late followers of 3 and 4 um (spring 6 and 2, and 7 and 3) widen the regions but leave the
B/D nodes late at every corner, 11 to 24 degrees, as on the schematic. These runs had the ring
devices at 4 and 5 um. The rings now run the 5 and 2 unit spring, which held the row with 0.04 degrees
to spare, and with the wider ring devices of the next note the worst node reads 9.90 degrees (ff). The order moves with vosc because the
followers' pull falls with frequency while the wiring coupling does not.

## Band 0 short of the high preset at ss
With the second drawing and the 5 and 2 unit spring the model bench at ss found no lock at 600 MHz:
the band search counts each band at the high preset (1.454 V at ss, below the window's top of 1.51 V),
and band 0 gave 597 MHz there, so cal_fail rose and lock_time read 80 us against 25. The same run
put the jitter estimate at 12.1 ps against 12 (the rings 11.8 ps of it, at -92.4 dBc/Hz at 1 MHz).
The ring inverters are now 15 % wider (NMOS 4.6 um, PMOS 5.75 um): band 0 at ss gives 572 MHz at the
middle preset and 686 MHz at the window's top (osc bench). Devices 10 % wider reached 668 MHz but
put the rings bench at 10.2 degrees at ff.

## Grid at the window's bottom at tt
With the spring of 5 and 2 units and the 15 % wider ring devices, the osc bench at tt finds B/D 10.2
to 11.2 degrees late at mid code at the window's bottom (0.6 vdd) in bands 1 to 7, over its
10-degree grid limit. The lowest point that holds the grid is then band 7's middle, 418.2 MHz, and
range_low is missed (limit 400). This is the 1.0 V side of the ring-order spread in the note above.
Attempts, osc bench at tt and rings bench at tt, ss and ff:
- Spring of 6 and 2 units: range_low 354.2 MHz (band 2's bottom holds at 9.9 degrees), but the rings
  bench reads 10.37 degrees at ff.
- Floors of two cells late and two early in the DAC, which moves mid code early: range_low 354.2 MHz,
  rings bench 10.25 degrees at ff.
- A copy of each end node track beside the other end of the channel, so that a0 and b1 also see a
  neighbour 30 degrees away on both sides: the rings bench read 10.2 degrees at tt and 11.9 at ff,
  and a0 and b1 carried 40 and 45 fF. Not run on the osc bench.
The rings keep the spring of 5 and 2 units, which meets rings_order. The miss was in part the
bench's: it read the grid at three fixed points a band. With each band's floor searched on vctrl
between its bottom and middle points (osc bench, false-position steps), band 7 holds the grid down
to 1.218 V at tt (9.80 degrees, 315.3 MHz), and range_low is met at tt, ss and ff (315.3, 277.0
and 374.7 MHz, osc bench runs on the extracted rings, 2026-12-21). The grid error stays between 10
and 10.5 degrees over most of the lower window in bands 1 to 4, so their floors lie close to their
middles.

## Fault run lost to a parallel model build
In one CI run the band-search fault was not counted as caught: its patch changes rtl/, so the model
bench at tt, ss and ff each rebuilt the Verilated model in the same copy at the same time, and the
tt build failed on the other builds' files. lock_time read 80 us at ss and ff, but the tt run gave
no value. The bench now takes a lock round the model build, so one corner builds and the others
find it up to date.

## Clock tree crash on the ripple-stage clocks
The tree builder of the stock flow crashed (signal 11) when the div2 counter's ripple-stage clocks
were created on the stages' Q pins in the SDC. The SDC now creates them only once the tree is built,
when the post-CTS hook sources it again, so the stages are untimed before then.

## Stage clocks that matched nothing
Patterns such as `gen_stage\[1\].stage*/Q` found no pins in the flow's database, which stores the
brackets escaped, and ten stage clocks became virtual clocks with only a warning. The SDC matches
them with `?` and stops with an error unless each pattern finds exactly one pin.

## Stage output timed back into its own input
The timer started a data path at each stage's output, under the clock defined there, back into the
same stage's D, and read a hold miss of -0.248 ns. A false path from each stage clock to that one
stage's D pin removes it. A false path from the Q pins was tried first and removed the stages' real
paths as well.

## Half-cycle path through the adders
The falling-edge synchroniser's path through the Gray decode and the lock detector's two
subtractions missed by 7.6 ns at the slow corner before placement, because the flow's full-adder map
builds ripple carries. Without that map (`ADDER_MAP_FILE` empty) it meets setup by 0.22 ns after
routing, the design's worst setup path.

## Corrector's coupled node beyond the rails
The first safiq_dcc coupled 90 % of its input ramp onto the slicer's gate node x, so the dcc bench at ff
read x from -0.44 to 2.19 V, up to 2.33 V across 1.8 V gate oxide. A 37 fF cap from x to vss now divides
the swing to about 38 %, and an 8.6 kOhm ramp resistor wins the delay back. x stays within 0.26 to 1.58 V
at ff, worst at start-up, and row dcc_swing checks its headroom to vdd.

## Corrector sensing the slicer
The first corrector compared the slicer's output with the corrector's output and left up to 0.91 %
of duty error at ss (600 MHz, 60 % in), because the slicer's edges take the shape of the ramp and its
average strays from its duty cycle. It now compares its output with that output's own inverse.

## Corrector bench from an ideal source
The first dcc bench drove the corrector straight from a pulse source, where every bench must feed a
block through a real source impedance. It now drives it through 1 kOhm and two of the kit's
inverters. The slower input edges add 28 to 47 ps of delay and leave the duty error within 0.03 %.

## Fault run lost to the oscillator bench's time-out
In one CI run the band-bit fault was not counted as caught: its rerun of the osc bench at tt ran
beside the two model faults and the other corners, and passed its 20-minute time-out in wall time
(the bench alone takes 13 to 15 CPU minutes a corner in that run). The bench's time-out is now 30
minutes. Its CPU overrun stands on the pending list.

## Regulator rejection at ss after the pump's held state
Once the ldo deck became a row, its attenuation of vdd ripple at 10 MHz read 25.7 dB at ss at the
window's top, against 26. The same deck with the pump from before the pump was held in its dump path
while cp_en is low reads 26.7 dB: the present pump lets 2.5 dB more of the rail's ripple onto vctrl
at ss (-31.0 against -33.5 dB at the middle of the window), and the regulator passes it on to vosc.
The deck loads vosc with an ideal sink, which is the worst case for rejection.

Three changes were tried on the ldo deck at ss (attenuation at the window's top, 10 MHz): 26 output
capacitors in place of 17 gave 25.7 dB, the gate resistor 1.5 times longer 25.7 dB (and the
regulator's pole from 23.6 to 17.2 MHz), and the feed-forward sink at 40 um in place of 30 gave
31.9 dB. The ripple at vosc is what the pass device's gds lets through less what the sink takes out,
and at ss and the window's top the 30 um sink took out too little. The sink is now 40 um: 37.3 dB
at tt, 31.9 at ss and 33.3 at ff (ldo deck, schematic). At 50 um it cancels past the ripple at ff
(26.5 dB). The rejection at 1 MHz, which no row reads, falls by about 2 dB at each corner.

## Oscillator fit points read before they settled
The model and loop benches' oscillator points each started cold from a quadrature start and read
after 8 ns. At ff, band 1 at the window's top read 1193.3 MHz after 4 ns, 1190.9 after 8 ns and
1189.5 after 16 ns, so the cold points ran up to 0.2 % fast. The points now carry on from a state
saved by the same deck at the same vctrl and settle 2 ns after a band change, which reads the
settled frequency (1189.5 MHz, and band 2 within 0.04 MHz of a 16 ns cold run). Two other loads of
the regulator fit were tried and dropped: the core held at the cycle's twelve bias points draws
1.86 mA against 2.82 mA of the running rings at ff, and a second point 50 mV up in vctrl, carried on
from the 600 MHz point, still had the gate RC settling. The regulator is loaded with the running
rings' mean current at the 600 MHz point and the slope of the band's curve there.

## Grid judged on two node pairs
The osc bench judged the 30-degree grid on a0 to b0 and a0 to c0 alone. Judged on all twelve nodes
against their places, the grid at ff breaks above the window's middle in bands 0 to 4 (11.3 to 12.0
degrees at the middle, 18.9 to 19.9 at the top, where a0 to b0 alone reads 9.4 and 16.7), so with
three fixed points a band, bands 0 to 3 kept only their bottom points and band_overlap read -10.1 %
at ff. The bench now searches each band's ceiling as it does its floor, and at ff band 0 holds the
grid up to 1031 MHz and band_overlap reads 48.4 % (osc bench on the extracted rings). The upper
window at ff is narrower than the pump's, which the rings' mid-code placement (B2) must widen.

## Phase codes read before they settled
The core bench read every fine code over the 5 ns that ended 7 ns after its step. After a step the
rings turn to the new phase with a time constant of about 3.6 ns, so dat_p still moved by up to 4
degrees within a read, and the last code of a region read late and the boundary step large. Each
code is now read once dat_p moves by less than 0.5 degrees over its window, in 2.5 ns extensions. At
tt 67 of the 72 codes needed one or more extensions and the sweep grew from 762 to 1172 ns. pi_dnl
went from 1.90, 3.64 and 1.09 LSB to 1.43, 2.75 and 1.12 at tt, ss and ff, pi_inl from 1.58, 2.47
and 1.80 to 1.37, 2.14 and 1.70, and a0 to b0 at mid code from 90.6, 92.2 and 84.9 degrees to 92.7,
93.4 and 88.1 (core bench on the extracted rings). The regions widened by 1 to 6 degrees, to 54.0
to 56.7 degrees at tt, 44.7 to 52.0 at ss and 56.2 to 58.0 at ff. The rings' step response itself
has not been made faster.

## Class-A followers on the schematic (open)
The fix for the fine span lost at ss is class-A followers: each follower's two gates AC-coupled
from its source node through MIM caps and held near their thresholds by a bias block, so that the
tails and not the gate drive set the pull at the end codes. It was tried on the schematic rings,
with the extracted wiring of each node added as a lumped cap (that stand-in reads the old rings'
spans 3 to 5 degrees narrower than the extraction, with the same band 0 speed at ss). Core bench:
- Early and late followers class-A alone: regions of 92 to 95 degrees at tt and 71 to 74 at ss, not
  monotonic. The pull now scales with the tails, as intended, but far too strongly, and B/D sat 20
  to 30 degrees late at mid code until the feedback followers were made class-A as well.
- Every follower class-A at 1 um halves, mode inverters lvt (spring of 5 and 2 units): 82 to 87
  degrees at tt, 67 to 73 at ss.
- The same with a spring of 7 and 3 units: 60.1 to 62.1 degrees at tt (pi_dnl 0.77 LSB), 49.1 to
  54.9 at ss (2.29 LSB) and 62.9 to 66.9 at ff (1.38 LSB, not monotonic, a0 to b0 83.2 degrees).
  The osc bench reads range_low 214 MHz at tt and band 0 at ss 665.5 MHz at the high preset.
- A spring of 8 and 3 units: 58.6 to 61.2 degrees at tt (0.57 LSB), 50.1 to 55.8 at ss (2.21 LSB).
The span still runs about 1.17 times wider at tt than at ss at the same DAC current, so something
other than the DAC's scale sets it across corners, and it has not been found. The rings alone with
class-A followers also stop oscillating at vosc 0.85 and 0.92 V at tt (every node settles near
0.57 V), where the present rings still run. The class-A gates swing from about -0.4 V to 1.86 V at
the ss high preset, which needs a check against the devices' gate rating. The study's netlists are
kept apart from the drawn design, and the rings stay as drawn.

The corner spread of the span has two causes, and the first was in the DAC. Its late switches were
regular nfet_01v8 at 0.42/0.15 with their sources on the late master, which rises to about 0.9 V
when every unit is late. They ran out of gate drive at the strong end and passed 76 % of the late
current at tt, 55 % at ss and about a third at ss and 27 C, while ff lost nothing and the early
switches (lvt PMOS) passed all of theirs. The last codes of every region were therefore short by an
amount that followed the corner. lvt switches at 1/0.15 pass 98 % or more at every corner and at ss
cold.

The second cause is temperature rather than process. With the switches mended the rings alone read
the same span at ss and 27 C as at tt (59.9 against 59.2 degrees), but 12 % less at tt and 125 C,
and nearly all of the loss is at the late end. With the followers' quiescent current at 2.5 or
3.75 uA, tails twice as wide, or the DAC at half or four thirds of its current, the loss stayed
between 10 and 16 %. The spring moved it: its inputs lose drive as they warm, so a spring set by input drive
rather than by its tails eases at ss just as the followers do. With the inputs at 1 and 2 um (early)
and 0.5 and 1 um (late) the span fell 12 % from 27 to 125 C, with 2 and 1 um N inputs 16 %, and with
every input small (0.5/1 and 0.42/0.5 um) 7 %. Note that res_xhigh_po has no temperature coefficient
in ngspice (its body is a voltage-dependent expression, which drops the model's tc1), so a bias that
leans on that resistor's TC cannot be checked in simulation. res_generic_nd has a modelled TC, but
its process corners move less than res_high_po's and undo the gain at ss and ff.

The attempts ran on the rings alone with the bias, the DAC, the band bank and 14 fF on every node
for the mux gates (600 MHz at vosc 1.22 V in bands 2, 0 and 7 at tt, ss and ff), reading a0 to b0 at
fine codes 0, 6 and 12 after a quadrature start. The span is code 12 less code 0.

| Variant | Change | Span tt | Span ss | Span ff | Other |
|---|---|---|---|---|---|
| h3 | study as committed | 57.3 | 51.8 | 61.5 | ss at 27 C 54.5 |
| j1 | late switches nfet_01v8 2/0.15 | 59.2 | 55.0 | 61.6 | |
| j2 | late switches lvt 1/0.15, replicas 1.33 um (3.75 uA) | 59.2 | 54.8 | 61.5 | ss at 27 C 59.9, tt at 125 C 52.2 |
| j3 | j2 with every DAC current halved | 50.9 | | | tt at 125 C 42.8 |
| j4 | j2 with spring N inputs 2 and 1 um | 53.4 | | | tt at 125 C 45.0 |
| j5 | j2 with early and late tails twice as wide | 69.1 | | | tt at 125 C 61.8, mid code 97.5 |
| j6 | j2 with a 5 and 5 spring of the early devices | 54.6 | | | tt at 125 C 49.0, mid code 104 |
| j7 | j2 with units of four cells | 70.5 | | | tt at 125 C 61.6 |
| j8 | j2 with spring inputs 0.5/1 um and 0.42/0.5 um | 78.3 | | | tt at 125 C 73.1, mid code 100 |
| j9 | j8 with units of two cells, floors 3 early and 1 late | 64.7 | | | tt at 125 C 59.8, mid code 102 |
| j15 | j9 with no late floor | 66.3 | | | mid code 101.5 |
| j16 | j15 with early spring inputs 0.75/1.5 um | 55.7 | 55.9 | 54.9 | mid code 93.1, 94.2, 88.8 |
| j17 | j16 with floors of 2 and 2 cells, early inputs 0.85/1.7 um | 50.7 | 50.1 | 50.7 | mid code 93.3, 93.5, 89.8 |

j2 (the switch repair alone) and j16 went through the core bench, and the study's netlists hold j16
without the wire stand-in. The core bench reads 6 to 13 %
wider than the rings alone, and not by the same factor at every corner, so the rings alone rank the
variants but do not place the span.

| Variant | Corner | Spans | pi_dnl | pi_inl | Monotonic | a0 to b0 |
|---|---|---|---|---|---|---|
| j2 | tt | 63.8 to 69.2 | 1.65 | 1.24 | no | 88.5 |
| j2 | ss | 54.3 to 60.3 | 0.84 | 1.50 | yes | 88.5 |
| j2 | ff | 65.8 to 68.8 | 1.52 | 1.24 | no | 84.0 |
| j16 | tt | 59.8 to 63.3 | 1.26 | 1.85 | no | 93.7 |
| j16 | ss | 60.8 to 67.5 | 1.92 | 2.45 | no | 94.4 |
| j16 | ff | 57.9 to 62.7 | 1.12 | 1.03 | yes | 89.0 |

j16 brings the region means of the three corners within 3.7 degrees of each other (59.5 to 63.2),
against 9.2 for j2, but ss still runs wide (region 0 at 67.5) and a0 to b0 sits at 94 at tt and ss.
Its smaller spring leaves less load on the ring nodes, and the osc bench reads band 0 at ss at
680.7 MHz at the high preset (665.5 for h3).

j16 has a fault of its own that the rings alone cannot show. It has no late floor, so at fine code 0
the late mirror carries no current and its gate lines collapse. In the core bench the first late
unit of a region then reads -1 to 5 degrees and the second 8 to 11 degrees, which is where j16's
pi_dnl and its non-monotonic steps come from. The rings alone read even first steps (5.8, 7.5 and
6.9 degrees at ss) and j2, which has a late floor, shows no such step, so the likely cause is the
mirror still recovering from zero when the code is read, too slowly for the bench's drift test. A
late floor (j17) keeps the mirror alive, but j17 also narrowed the span by 5 degrees and was not run
on the core bench.

The rings alone with j16 hold the grid at 1.0 and 1.2 V at every corner (worst node 5.2 and 7.0
degrees at tt, 6.7 and 5.3 at ss, 3.5 and 6.4 at ff), and stop at 0.85 V at every corner. At 0.85 V
the nodes settle at the symmetric point (A = C, B = D, every node at 0.53 to 0.57 V), where both
ring devices sit below threshold (0.56 uA and 33 uS in a ring inverter at tt). Lower class-A bias (1
and 0.25 uA a half), lvt ring NMOS, lvt cross-coupled NMOS, the drawn spring in place of the lvt
one, the followers removed, the spring removed, and fine code 0 in place of mid code each left the
rings at that point. The drawn rings with their followers removed stop there as well, so what
carries the drawn rings out of the symmetric state at 0.85 V is their DC-coupled follower loop, and
the class-A followers do not do it. That start is still open.

## First pair restorer and corrector designs
Attempts at block level on the schematic (pair_lvl and dcc decks, tt unless stated), before the
restorer and corrector in `doc/dcc.md`:
- A small differential pair (0.6/0.3 um) with cross-coupled loads left its tail in triode (47 mV)
  and gave 25 % duty at the output.
- A degenerated lvt pair with cross-coupled loads gave 0.19, 0.18 and 0.14 V of hysteresis at tt,
  ss and ff at the chosen size, but 700 ps of delay. The hysteresis now comes from a 10 fF cap from
  each output back to its own coupled node.
- A two-stage Miller integrator with a regular PMOS mirror at 0.57 V left its input pair in triode,
  and the trim ran out to +/-0.6 V, where the restorer stopped switching.
- An lvt mirror with the integrator cap and limiter referred to trim_n rang with a period of 360 to
  480 ns and a swing of 10 to 30 degrees. A separate reference for the limiter converged, but moved
  trim_n from 0.82 to 1.01 V and took about 1 us to settle.
- A plain integrator with a balanced dump branch rang at 600 MHz and crept at 400 MHz. A zero
  (35 kOhm and 0.6 pF) in the integrator fixed both.
- An lvt mirror at 1.2 V gave about 2 mV of systematic offset (-0.25 degree closed). The regular PMOS
  mirror at 0.69 V brought it within 0.13 degree at tt.
- trim_n at 0.5 vdd left the coupled nodes only 84 mV below vdd at tt. 0.45 vdd leaves 257 mV.
- In the paired buffers, cross-coupled inverters twice the present width halved the mean-delay
  mismatch again (0.26 degree sigma with the restorer) but spread the halves' duty to 2.1 degrees
  sigma. Larger output inverters against the restorer's latch raised the mismatch to 0.83 degree.

## DAC late switches short of gate drive
The DAC's late steering switches were regular nfet_01v8 at 0.42/0.15 with their sources on the late
master, which rises to about 0.9 V with every unit late. Near the late end of a region they ran out
of gate drive and passed only part of the late current, less at ss than at tt, so the last codes of
every region were short and the spans shrank at ss. The switches are now lvt at 1/0.15. On the core
bench with the extracted rings, the pair restorers in the top and the decoder's own sequence, pi_dnl
went from 1.09 to 0.85 LSB at tt (spans 53.7 to 61.9 degrees before, 54.9 to 61.5 after), and with
the switches mended the spans read 48.3 to 55.1 degrees at ss (pi_dnl 2.11) and 52.8 to 59.1 at ff
(pi_dnl 1.12). The fault was found in the class-A study, where the same DAC drives the rings.

## Corrector trim short of the restorer's spread (open)
With the restorers and the corrector placed in the top, the pair bench's 20 samples at tt (seed 1)
held errors at their worst codes of -14.8 to +10.8 degrees with the corrector held, while the trim
stage stopped near +110 mV (80 kOhm), about 9.6 degrees at 600 MHz. Four samples ran the trim to its
limit, and one (held -14.8 degrees) closed at -5.19 degrees, which alone took the row to -3.80 to
+3.48 degrees, inside +/-4 only just. The held spread, about 5.8 degrees sigma a code, is larger
than the 3.8 to 4.9 degrees that scratch runs of the restorer alone gave, because it also holds the
mux paths' and taps' duty errors. Three wider trims were tried, each on the core bench at tt, ss
and ff with the lvt DAC switches:

| Attempt | pi_dnl (LSB, tt / ss / ff) | pi_inl (LSB, tt / ss / ff) | Monotonic |
|---|---|---|---|
| First trim (80 kOhm, 10 fF feedback caps) | 0.85 / 2.11 / 1.12 | 1.72 / 2.31 / 1.73 | yes |
| 130 kOhm and 16 fF (trim +/-0.18 V, hysteresis about 0.28 V) | 1.17 / 2.11 / 1.13 | 1.46 / 3.04 / 1.89 | not at tt |
| The same with the integrator's cap 1.6 times larger and its zero resistor 1.6 times smaller, so the loop gain stays | 0.92 / 2.08 / 0.99 | 1.70 / 2.63 / 1.57 | yes |
| That with the first 10 fF caps | 1.03 / 1.80 / 1.18 | 2.12 / 2.64 / 1.71 | yes |

Every wider trim put pi_inl at ss over 2.5 and left one to three codes unsettled at ss, where the corrector
moves dat_p while the core bench reads it.
With 130 kOhm and 16 fF the block rows held (pair_closed 0.10/0.03/0.14 degree, dcc_duty
0.28/0.20/0.22 %, dcc_swing 265/150/349 mV) and two samples of the CI's draw closed at 0.20 and
0.21 degrees. The first trim stays, so pair_skew rests on how far the held errors of the draw reach.
The next step is a smaller held spread, from a restorer input pair and loads larger than their
0.3 um2 now, rather than a wider trim.

## Start bench with the supply stepped from 0 V
The start bench first began with every node at 0 V under uic, the supplies included, so vdd stepped
up at the first time point. The step coupled the regulator's feed-forward sink gate (2 pF to vdd,
195 k to vss) up to vdd, and the sink then pulled vosc down until the gate decayed with its 390 ns
time constant. With the regulator alone on a 450 ohm load at ff and the start bench's vctrl drive,
vosc read 1.07 V at 160 ns against 1.23 V with the gate at 0 V. In the start bench at ff (extracted
rings) the same drive ended at vosc 1.139 V and 866 MHz, and with the fix at 1.244 V and 1022 MHz.
The filter's 1 us preset run showed it too, with vosc still creeping from 1.18 to 1.22 V between 500
ns and 1 us. The bench now starts with vdd and io at their levels, as they are when reset ends, and
every other node at 0 V.

## Mux fall spread at ss with the pair restorers
With each lane's P and N mux outputs on a pair restorer, the mux bench read a fall spread of
13.23 ps at ss against the 12 ps limit (rise 8.28 ps, schematic). A copy of the deck that prints
every input's delay by stage, cycle by cycle, showed two separate causes.

The first was in the mux. Inputs 0 to 2 shared one NAND3 and inputs 3 to 5 the other. After input
k falls, x_k rises 278 ps later, which at 600 MHz is also when input k+1 falls (60 degrees). That
deselected input's edge dips its x node by 26 mV through its NAND2's PMOS while the NAND3 is
switching. Inputs 0 and 3 have that neighbour in their own NAND3, inputs 2 and 5 do not, so the
NAND3's fall took 259.6, 257.8 and 253.8 ps for inputs 0, 1 and 2 (and the same for 3, 4 and 5) at
vosc 1.05 V. Read after 30 ns, the fall spread was 8.15 ps at vosc 1.05 V and 4.89 ps at 1.25 V.
With the NAND3s taking alternate inputs (0, 2, 4 and 1, 3, 5), every input has the inputs 120
degrees either side of it in its own NAND3 and the other three in the idle one, the NAND3 stage
spreads by 0.11 ps, and the settled fall spread is 0.67 ps (rise 1.01 ps). The devices, and so the
ring nodes' load, are unchanged, and the clock lane shares the gates. That grouping moves the data
taps' delays, and the core and pair benches have run it only with the tracking DAC reference of
"Span against the DAC's reference current", which is not in the design, so the mux keeps its first
grouping for now and the deck's settled read alone mends the row.

The second was in the deck. It read the three cycles after 6 ns, while the restorers' input bias
(50 kOhm on about 100 fF) was still settling from the operating point, where every mux output sits
high. The output stage's fall delay drifted by 2 to 4 ps a cycle there, and since every input's
edges come at its own phase, the inputs were read at different points of that drift. With the
alternate NAND3s the early read still gave 5.53 ps of fall spread and 7.17 ps of rise at ss. With
the restorer's coupling caps three times larger (a scratch copy) the bias settles more slowly, and
the first falling edge after 6 ns read 70 ps early on input 3. The deck now reads from 24 ns, which
costs about twice the CPU time (10 minutes at ss). The mux bench on the schematic reads as below,
the first row with the first grouping and the read from 6 ns, the next three with the first
grouping, which the design keeps, and the read from 24 ns, and the last three with the alternate
grouping.

| Corner | Rise spread (ps) | Fall spread (ps) | Lane offset (ps) | Mean delay (ps) | Step max period (deg) | Step min pulse (deg) |
|---|---|---|---|---|---|---|
| ss, before | 8.28 | 13.23 | 12.55 | 865.9 | 428.1 | 132.3 |
| tt, first grouping, read from 24 ns | 1.53 | 5.66 | | | | |
| ss, first grouping, read from 24 ns | 2.16 | 8.43 | | | | |
| ff, first grouping, read from 24 ns | 1.06 | 4.38 | | | | |
| ss | 1.02 | 0.80 | 7.86 | 860.3 | 420.5 | 127.5 |
| tt | 1.11 | 0.43 | 5.95 | 657.7 | 420.8 | 145.2 |
| ff | 1.06 | 0.26 | 4.29 | 493.5 | 419.7 | 149.0 |

With the restorer's coupling caps 1.5 and 3 times larger (scratch copies of the restorer, mux bench
at ss), the fall spread reads 1.13 and 1.71 ps and the rise spread 1.05 and 1.25 ps. The select
step's shortest pulse falls from 127.5 to 123.7 and 99.6 degrees.

## Span against the DAC's reference current
Every DAC unit, floor, spring and feedback tail copies one reference, which was 0.162 vdd over
res_high_po: 9.94 uA at tt, 7.97 at ss (0.80 of tt) and 12.4 at ff (1.25). With the lvt late
switches the regions spanned 54.9 to 61.5 degrees at tt, 48.3 to 55.1 at ss and 52.8 to 59.1 at ff
(core bench, CI of commit ec44c37). We ran the core bench at each corner with the whole reference
scaled to 0.8 and 1.25 of that V/R current (units of 6 and 9.4 uA at tt, against 7.5), extracted
rings, schematic bias and DAC, the scaling made in the bias's DAC leg:

| Corner | Scale | Region spans (degrees) | pi_dnl (LSB) | Monotonic |
|---|---|---|---|---|
| tt | 0.8 | 67.6 62.1 60.8 62.1 60.6 62.4 | 1.33 | no |
| tt | 1.25 | 49.1 49.2 45.3 49.3 47.7 49.3 | 2.59 | no |
| ss | 0.8 | 61.0 58.0 57.1 58.7 53.8 57.8 | 1.08 | yes |
| ss | 1.25 | 47.0 45.1 42.0 43.8 41.7 44.4 | 3.24 | yes |
| ff | 0.8 | 62.5 62.5 60.7 60.5 62.0 63.7 | 1.51 | yes |
| ff | 1.25 | 52.7 51.4 50.5 50.4 48.8 51.7 | 2.17 | yes |

So more current still narrows the span at every corner with the lvt switches, by 25 to 32 degrees
for a doubling of the scale, as the early and late followers approach their gate-drive limit while
the tail-limited spring and feedback followers keep scaling. A linear fit of the region means puts
60 degrees at about 0.88 of the V/R current at tt, 0.72 at ss and 0.88 at ff, that is, a reference
that falls to about 0.66 of tt at ss and rises to about 1.25 at ff. The V/R current does the second
but gives 0.80 at ss, which is where the regions came out 8 degrees short.

A shorted ring inverter does the opposite. At the 600 MHz lock point vosc is 1.20 to 1.22 V at all
three corners, because the band search moves the ring load with the process, and there a shorted
ring inverter draws 16.2 uA at tt, 21.9 at ss and 19.0 at ff (DC deck on the kit's corner models).
Its devices sit near threshold at the switching point, so its current also falls to 0.08 of tt at
ss, 1.71 V and -40 C and rises to 3.6 times at ff, 1.71 V and 125 C. It would have widened the gap
at ss and left the crossings without a usable span, so it was not built. The on-current of an lvt
NMOS at a fixed gate drive follows mobility instead. A long device (L of 4 to 16 um) with its gate
at 1.2 V gives 0.71 to 0.72 of tt at ss and 1.32 to 1.40 at ff, at any length above 1 um.

Core bench runs on the extracted rings with the new reference, each at tt, ss and ff (regions in
degrees, schematic bias and DAC, the mux before its alternate NAND3 grouping):

| Attempt | Regions tt / ss / ff | pi_dnl (LSB) | pi_inl (LSB) | Monotonic |
|---|---|---|---|---|
| lvt NMOS 1/8 um with its gate on vosc, one V/R unit beside it, equal DAC units | 57.1-65.8 / 55.0-61.1 / 54.5-57.9 | 1.11 / 0.84 / 1.23 | 1.63 / 2.15 / 1.87 | no / yes / no |
| the same, units of 2 3 4 5 2 2 2 2 3 4 4 cells, first read at 200 ns and boundary reads at 25 ns | 57.4-63.6 / 56.0-62.1 / 55.0-58.7 | 1.11 / 0.99 / 1.19 | 1.17 / 1.23 / 1.69 | yes / yes / no |
| lvt NMOS 0.82/16 um with its gate on vdd, units in half cells (4 5 9 10 4 4 5 4 5 7 9) | 61.1-63.8 / 60.0-65.3 / 55.3-58.9 | 0.77 / 0.98 / 0.97 | 0.81 / 0.72 / 1.42 | yes / yes / yes |

Two faults of the bench showed up on the way. The first read of code 0 came 30 ns after the
symmetric start and read 61.1 degrees at tt, where the same code read 66.3 to 67.9 at the end of
the sweep, with a0 to b0 equal within 0.2 degree, so the difference lay in the data path and its
corrector, which settles in 53 to 144 ns after a change. With the tracking reference the first read came at 200 ns. The
read of the first code after a tap switch, 15 ns after it, still caught the end of the rings' turn:
at ss a0 to b0 read 74.9 degrees 11 ns after the switch, 72.9 at 15 ns and 72.2 at 19 ns, so the
boundary step read large and the next step small (8.8 and 0.1 degrees at codes 36 and 37). Boundary
reads started at 25 ns. Together they cost about 170 CPU seconds a corner.

The equal units read a fine curve that is flat from the second to the fifth unit (steps of 1.3 to
2.7 degrees) and steep from the seventh to the ninth (6 to 9.4), at every corner, and the phase
follows the late current alone: the weighted units read the same curve of phase against late cells
within about 1 degree. The weighted units were sized to that curve. Their first six units held half of
the late cells, so that mid code and the ring order at the rings bench's mid code do not move, and
the steps are about 3.7 degrees in the first half and 6.2 in the second.

With the gate on vosc the rings bench read B/D 10.6 degrees late at vosc 1.0 V at ss (rings_order),
because the reference fell with vosc at the window's bottom. With the gate on vdd it reads 9.13,
9.89 and 9.65 degrees at tt, ss and ff (rings_order_low 14.4, 14.3 and 13.6, as before). The ring
inverter replica proposed in the design review was not built, for the reason above.

The corrector's lag also moved the reads of every code. After a code change the corrector trims the
pair's duty over 50 to 150 ns, and dat_p's rising edge moves with the trim, so the same code read
3.8 degrees apart at ss (its first read at 200 ns against its read after a boundary, with the
regions 61.3 to 65.1 degrees and the wrap from code 71 to 0 read 0.3 degree backwards). The trim
moves the pair's two crossings in opposite directions and leaves their mean, so the core bench then
read each code as the pair's crossing, the mean of dat_p's and dat_n's rising edges less half a
period. On the same waveforms that read gives regions of 61.8 to 63.9 degrees at ss and no
backward step. With the eighth and ninth units at 5 and 4 half cells (4 and 5 before), which
evens the steep part of the curve at ff, the core bench read as below (extracted rings, CI of
commit 68c7b3e):

| Corner | Regions (degrees) | pi_dnl (LSB) | pi_inl (LSB) | Monotonic | Largest boundary excursion (degrees) |
|---|---|---|---|---|---|
| tt | 61.0 to 63.5 | 0.71 | 0.95 | yes | 41.9 |
| ss | 61.8 to 63.5 | 0.87 | 0.71 | yes | 48.8 |
| ff | 57.0 to 58.1 | 0.81 | 1.21 | yes | 33.2 |

The region means (62.4, 62.8 and 57.6 degrees) are not yet within 2 degrees of each other. The
reference's ratio at ss (0.66 of tt) now runs the ss regions a little wide and the one at ff (1.52)
the ff regions a little narrow. Half of the reference from V/R (0.70 and 1.44) would centre them,
but it put B/D 10.25 degrees early at vosc 1.2 V at ff on the rings bench.

The CI of commit 68c7b3e, on a clean clone with this reference and units, met pi_dnl, pi_inl and
monotonicity at every corner with the figures above, but its osc bench at ss found that bands 6
and 7 hold the grid nowhere in their windows and that the floors of bands 0 to 5 moved up (band 5's
to 421.6 MHz, with 9.8 degrees of grid error), so range_low read 421.6 MHz and band_overlap -100 %
at ss. At the window's bottom the reference at 0.66 of tt leaves the spring and feedback tails too
weak to hold B and D on the grid. The design keeps the V/R reference, its equal units and the core
bench's dat_p read until a reference holds both the span at 600 MHz and the grid at the window's
bottom at ss, for example one that follows vosc as well (the gate on vosc held the rings bench at
1.0 V only to 10.6 degrees at ss), and the osc bench must run at ss before the core bench does.

## Pair restorer's held spread
The pair bench's held spread was traced to the restorer by running the held sweep of six samples
(seed 1, tt, extracted rings) twice: once as committed and once with the kit's mismatch switched
off in safiq_pair_lvl alone, by a subcircuit parameter mismatch_factor=0 in a scratch copy. An
operating-point check on sample 10001 showed delvto and resistor values changed only in the two
restorers' devices, while every other device (core, bias, corrector, buffers) kept its draw.

| Sample | Held worst, restorer mismatch on (deg) | Held worst, off (deg) | Sample's mean held error, on / off (deg) |
|---|---|---|---|
| 10001 | -4.67 | +1.71 | -2.86 / +0.38 |
| 10002 | -8.26 | -2.99 | -5.10 / +0.20 |
| 10003 | -3.77 | +2.24 | -2.29 / +0.98 |
| 10004 | +5.76 | +2.72 | +3.46 / +0.22 |
| 10005 | +11.34 | +3.12 | +8.30 / +0.35 |
| 10006 | -5.31 | -3.27 | -3.41 / -1.26 |

The restorer moves every code of a sample alike, by 4.6 degrees RMS over these six. Without it the
samples' means stay within -1.3 to +1.0 degrees, and the spread of the codes about their mean (0.6
to 1.7 degrees sigma within a sample) is the same either way, so it comes from the muxes and taps.

The first resize took every device of the first stage to nine times its area at the same W/L (input
pair 6/0.45 lvt, loads and converters 6/0.45, mirrors 3/0.45) and the divider from 33 to 24 fF, which
kept the swing on the coupled nodes (1.48 V against 1.53 V at the top at tt). It met the block rows
at tt (pair_closed 0.14 degree, dcc_duty 0.25 %, dcc_swing 293 mV) and ff (0.14 degree, 0.12 %,
398 mV), but the restorer's delay went from 320 to 651 ps at tt and to 824 ps at ss, where at vosc
1.05 V and 600 MHz it lost 12 edges through the overlap, closed at -15.2 degrees and left the pins
at 60.5 and 39.9 % duty in the dcc deck (dcc_duty 10.5 %). Each of an and ap carried three 6/0.45
PMOS gates, about nine times the first load. The loads and converters went to 4/0.3 and the mirrors
to 2/0.3, which the kit's Vth mismatch (200 devices a size) puts at 7.2 and 8.7 mV of pair sigma,
against 13.8 and 30 mV at the first sizes, and they count at about half at the input. That
restorer meets the block rows at every corner (pair_lvl and dcc decks, schematic, tt/ss/ff:
pair_closed 0.10/0.27/0.14 degree, dcc_duty 0.19/0.21/0.13 %, dcc_swing 292/172/386 mV).

With it, the mux deck at ss (`signoff sim signoff/safiq.toml mux --corner ss`) reads
mux_spread_rise 12.14 ps and mux_spread_fall 14.28 ps against 12, where the pending list had 8.28 and
13.23 ps with the first restorer, so the rising spread now misses at ss as well. The cause is not
known yet. The coupling cap and the total on the coupled node are unchanged, while the pair's gate,
which changes with the pair's state, is now about 13 of its 100 fF instead of 1.3.
This is open.

The pair bench with this restorer and the three closed codes (20 samples, seed 1, tt, extracted
rings) held -7.58 to +5.80 degrees at the worst codes, against -14.8 to +10.8 with the first
restorer, and no complete sample ran the trim to its limit. The per-code sigma of the held error
fell from 5.8 to 2.98 degrees RMS (16 samples). The row was not measured, because in four samples
the loop did not settle at one of its closed codes (47, 48, 36 and 59, the ends of coarse regions 3
and 4). The trim there keeps a swing of about 12 mV peak to peak at 16 to 18 MHz that does not
decay. The 16 complete samples closed at -0.60 to +1.26 degrees (mean 0.14, sigma 0.46). Whether
the first restorer does the same at those codes has not been run. This is open.

The design keeps the first restorer and the bench its single closed code for now, because the
closed loop must settle at every code it is run at and the mux's spread must hold at ss with the
new load before the resize can stand.

## Divide-by-2 clock not brought out of the analog top (fixed)
The logic chooses the pump current from a ripple count of the divide-by-2 clock on its `div2`
input, but `safiq_top` brought out only `fb`, and the divide-by-2 output was an internal net. On a
chip built from the two as they stood, `div2` never toggles, the count difference reads 0 and the
logic picks icp code 3 at every ratio and corner. The model drives `div2` from its own oscillator
edges and the transistor benches drive the top with fixed codes, so no bench saw it. A copy of the
model with `div2` held at 0, on the slow-corner curves (`tests/cases/model/ss_curves.fit`), chose
code 3 and gave 42.8, 44.1 and 45.7 degrees of phase margin at M = 4, 5 and 6 with a 3.0 MHz
crossover, against code 1 and 59.3, 59.9 and 60.7 degrees with `div2` driven. The loop still locked
in 21.6 to 23.1 us.

The top now has a `div2` port, driven by a `safiq_buf` from the divider's qb, so q keeps the
divide-by-4/5/6 as its only load. The logic's README holds the wiring of every logic port to the
top, and the logic bench checks it against both port lists (row logic_top_wiring, 1 miss on the old
top, 0 now). The loop bench's transistor step run counts the port's rising edges in each reference
cycle, which must be M (row tr_div2_counts, 6 in each of the ten cycles at tt in the loop bench's
first run with the port).

The buffer's edges cost CPU in every transient that holds them. The loop's step run at tt, rerun
alone from the same deck, took 283 CPU s without the port, 341 s with the buffer and 403 s with a
second buffer on the dummy divider's qb, and a buffer of minimum inverters cost the same 345 s. The
dummy's buffer was dropped, since nothing on the clock restorers' side sees the divider's qb, and
the benches that copy the top's output path leave the port's buffer out for the same reason. Only
the loop bench, which runs the whole top, carries it.

## CI past its cut-off on a slow host
The benches grew with the pair restorers and the settled reads: 20 pair samples of 72 held codes
each, the core's settled code reads, the oscillator's floor and ceiling search and the mux deck's
read from 24 ns. The CI of commit 3a8a9c8 took 985 CPU minutes and 145 minutes of wall time on a
host whose cores ran the pfd and pump decks 1.6 times slower than the CI of 2026-12-21, and the
landing CI of a later commit, which added only the div2 port's buffer to the loop bench's runs,
stopped at its 120-minute cut-off. Half of the CPU went to the
pair bench (1125 to 1572 CPU s a sample), whose nominal sample at tt took 872 CPU s alone (held sweep
694 s over 492 ring cycles).

Three changes to the pair bench: the held sweep runs with device bypass (below), a fine code's
read window starts at its step, since a fine step moves the pair error by no more than its
cycle-to-cycle spread and the drift test still moves a disturbed window on, and the two divide-by-2
stages are left out of its decks, since they hang on the clock restorer's outputs on the ideal vdd.
The mux deck also runs with bypass. `.ci/run` gives the loop configuration all cores but one and the
rings' configuration one: with both on every core and the benches that run two decks at once, the
two runs could start about twice as many ngspice runs as cores, and a run of one deck took about a
fifth more CPU time that way (48.9 against 40.5 CPU s for the pair bench's search deck, 14 and 6 copies beside the
two decks of an osc bench run, 8 cores).

The CI of commit 70deb32 on a clean clone then took 67.6 minutes on a host whose cores ran the pfd
and pump decks in 7.9 and 88.3 s of analysis at tt, about 2.2 times faster than the host above: 56
minutes of spec checks and 10.6 of faults. Its pair samples took 395 to 491 CPU s, osc 904 to 1053 a
corner, core 894 to 1069, loop 907 to 1191 and model 224 to 653. The drawn rings' configuration
ended after 3.5 minutes, so for the rest of the run the loop configuration had seven jobs on eight
cores, and the faults spent about six of their 10.6 minutes on the model bench at ss alone, rerun for the c2_value fault. On a
host as slow as the first, that run would take over two hours. `.ci/run` now gives the loop
configuration every core. The model bench runs the pump and delay fits beside the oscillator
points, the window's top and bottom chains of band points side by side once band 0's top has run,
and the block noise beside the ISF and the ring noise; the decks are the same, and the fit files and
the figures at tt and ss came out the same (`signoff sim signoff/safiq.toml model --corner tt`, then
`--corner ss`, each alone: 118 and 492 s of wall time against about 245 and 729 s in that CI). The CI
of commit 35ac8b8, with both changes, took 56.3 minutes on the same host (47.8 of spec checks, 7.6
of faults) and 370 CPU minutes; on a host as slow as the first it would still take about two hours.

## Device bypass in the benches that read small static changes
ngspice's bypass keeps a device's currents and charges while its terminal voltages stay within its
tolerances of their last evaluation. In the runs tried with it, it broke every bench whose reading
rests on a small change of a static bias, or on an operating point reached by gmin stepping:

| Run with bypass | Read | Full evaluation |
|---|---|---|
| filter preset taps (model and loop fits, tt) | 1.02094, 1.02094 and 1.02063 V at the middle, high and low taps, after gmin stepping failed and true gmin stepping completed | taps in order |
| loop bench's open-loop secant runs (tt) | still 0.177 % off 600 MHz after six runs, against 0.01 % | two to four runs |
| core bench (tt) | pi_dnl 1.14 LSB, pi_inl 1.61, boundary_excursion 35.9 degrees | 0.845, 1.72 and 34.4 (CI of 3a8a9c8) |
| osc bench (ff) | band 0's middle 978.5 MHz, range_low 615.3 MHz, band_overlap -100 %, grid errors of 21 to 24 degrees at the window's bottom | 1054 MHz, 373.0 MHz, 49 % (CI of 3a8a9c8) |

At tt the osc bench read within 0.3 % and 0.1 degree of the full evaluation (range_low 317.0
against 318.6 MHz, quadrature 3.069 against 3.07 degrees), so the ff result is not a small drift
but a wrong state. Bypass therefore stays out of every bench but two: the mux deck, whose selects
are static through each run and whose spreads read 1.593 and 5.617 ps at tt, 2.170 and 8.283 ps at
ss and 1.09 and 4.41 ps at ff against 1.527 and 5.657, 2.16 and 8.43, and 1.06 and 4.38 ps with the
full evaluation (`signoff sim` of the deck at tt, the CI of 3a8a9c8 at ss and ff), and the pair
bench's held sweep, which runs at tt only and whose errors only rank the codes for the closed run
(README, "Device bypass, the pair bench's fine hold and CI's cores").

## Corrector limit cycle at the pair's worst code (open)
In the CI of commit 70deb32 the pair bench's closed run did not settle in samples 16 and 20 of the
row's 20. Both closed the corrector at code 48, the first code of coarse region 4, which the held
sweep ranked worst by 0.21 and 0.25 degree over the next code. There the trim keeps a swing of about
15 mV peak to peak at 17.7 MHz (52.0 to 66.6 mV in two-cycle means from cycle 150 to 210 in sample 20),
so the closed run's test, a trim under 1 mV apart from one 8-cycle window to the next, never passes,
while the pair error moves by about 0.1 degree between windows and reads 0.45 and 0.04 degree in the
last one. The two samples give no value, so pair_skew has none; the other 18 close at -3.29 to
+2.90 degrees (mean -0.19, sigma 1.03). The same swing stopped closed runs of the resized restorer at
codes 47, 48, 36 and 59 (Pair restorer's held spread), so the first restorer does it too. In the CI
of commit 3a8a9c8, whose held sweep evaluated every device and held a fine code for two cycles before
its window, every sample closed. On the nominal sample the held errors now lie within 0.30 degree
RMS of that sweep's, enough to move a sample's worst code among codes a few tenths of a degree apart. The cause in
the corrector's loop and a closed loop that settles at every code are open.
