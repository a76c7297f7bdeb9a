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
