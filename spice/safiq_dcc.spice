* safiq_dcc: data-lane duty-cycle corrector, between the restorer and the buffer

* The input is slowed to ramps by an RC, AC-coupled onto x through a capacitive divider and sliced
* by a small inverter. The loop compares the averages of out and its complement, and an OTA
* integrates the difference into vctl, which sets the DC level of x. Moving x against the slicer's
* trip point moves the two edges in opposite directions, so the output settles at 50 % for any input
* duty cycle from 40 to 60 %.

.subckt safiq_dcc vdd vss in out

* input ramp
* 8.6 kOhm into the coupling divider, about 17 fF in series, gives 335 ps ramps (10-90) at tt.
* A trial with 12.9 kOhm and a 45 % divider gave 40 to 75 ps more delay. The divider keeps vctl
* below 1.06 V at ff even with this faster ramp. The ramp's charge comes from the restorer, not
* from vdd.
xrs in r vss sky130_fd_pr__res_high_po w=0.35 l=8

* coupling divider and bias
* 27 fF from r against 37 fF to vss leaves about 38 % of the ramp's swing on x. After a long low
* input, x waits at the trip point and the first ramp lifts it by the whole coupled swing, so the
* divider must keep that swing below vdd minus the trip point at every corner. 140 kOhm to vctl
* puts the bias pole near 16 MHz, far below the clock.
xcc x r sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs x vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xrb x vctl vss sky130_fd_pr__res_high_po w=0.35 l=140

* slicer
* minimum size, because it conducts through the whole of each ramp
xmn1 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
* twice the slicer, for the buffer's 2.2 fF pin, outb, the sense resistor and wire
xmn2 out y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.66 ps=3.66

* complement for the sense
* We compare out with its own inverse rather than with y. y's edges take the shape of the ramp, so
* its average strays from its duty cycle, and sensing y left up to 0.9 % of error at ss.
xmn3 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* duty sense
* 180 kOhm and 100 fF average over 18 ns, about 55 mV of ripple on each side at 400 MHz
xrso out sense_out vss sky130_fd_pr__res_high_po w=0.35 l=180
xcso sense_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrsb outb sense_outb vss sky130_fd_pr__res_high_po w=0.35 l=180
xcsb sense_outb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* OTA tail
* A long pfet with its gate on vss gives about 1 uA (0.75 uA at ss) without a bias branch. It sits
* in triode, but the input common mode is always near vdd/2, so the corner only moves the loop
* bandwidth.
xmt tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA input pair
* lvt keeps the tail near 1.46 V at tt (1.56 V at ff), so vctl can rise to about 1.3 V before the
* pair leaves saturation. L = 1 for gain, 44 with the mirror. sense_out drives the output side, so a
* long high time at out pulls vctl down.
xmi1 mirror sense_outb tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 vctl sense_out tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA mirror
* L = 2 for output resistance
xml1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 vctl mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator cap
* 1.17 pF puts the crossover near 5 MHz at 600 MHz and 2.6 MHz at 400 MHz. That leaves a little
* over 40 degrees against the 9 MHz sense poles and the 16 MHz bias pole.
xci vctl vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* local route from the output to the sense
cwire_out out vss 1f

.ends safiq_dcc
