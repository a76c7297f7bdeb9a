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
