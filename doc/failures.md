# Design failures

Each entry is a design that failed in simulation, with its cause and the fix.

## Regulator supply rejection short of its budget
vosc/vdd at 10 MHz came out at -20.5 dB at tt (-19.2 dB at ss, -21.3 dB at ff) against the -26 dB
budget, with the real filter on the gate (regulator AC bench). The gate network is not the limit.
The gate reaches about -35 dB at 10 MHz, but the pass device's drain conductance leaks the rail
to vosc at gds/(gm + gmb), about a tenth at L = 0.59 um. A longer device gains about 1 dB and
breaks the 0.3 V drop at ss. A cascoded native is starved of headroom and follows the rail at
-4 to -6 dB. Not fixed yet. The choices are a regulator with gain, a feed-forward sink of about
gds, or a larger share of the supply-jitter budget for the rings.

## Native device model bin
The nfet_03v3_nvt threshold is about 0.3 V higher from L = 0.6 um up than just below it, so the
regulator's drop jumped. The pass device is drawn at L = 0.59 um.

## Filter preset too slow and low
The first preset divider (300 ohm units, 20 um switch) settled in 0.80 us at tt, too close to the
1 us slot at ss, and its taps sat at 0.766 and 0.837 vdd because of switch resistance. 245 ohm
units, a 40 um switch on the C1 node and wider gating switches give 0.73 us at ss and taps of
0.771 and 0.850 vdd.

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
up current collapsed. The switch is lvt with its body on its source. In the bias, the regular PMOS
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
