* safiq_dcc: data-lane duty corrector, pins' averages into the pair restorer's trims

.subckt safiq_dcc vdd vss dat_p dat_n trim_p trim_n

* pin averages
* Two RC sections a pin keep the ripple at the integrator's input inside its linear range. With one
* section the ripple was rectified by the pair and the slow mirror and left about 70 mV of offset.
* About 10 ns of Elmore delay, the largest lag in the loop.
xrsp1 dat_p sp1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xcsp1 sp1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrsp2 sp1 sp vss sky130_fd_pr__res_high_po w=0.35 l=40
xcsp2 sp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrsn1 dat_n sn1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xcsn1 sn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrsn2 sn1 sn vss sky130_fd_pr__res_high_po w=0.35 l=40
xcsn2 sn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reference trim
* trim_n is the restorers' bias, 0.45 vdd, low enough that the first edge after a long low input
* leaves the coupled nodes below vdd at ss. The clock-lane restorer ties both its trims here.
xrt1 vdd trim_n vss sky130_fd_pr__res_high_po w=0.35 l=220
xrt2 trim_n vss vss sky130_fd_pr__res_high_po w=0.35 l=180
xct trim_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias
* a long pfet with its gate on vss gives about 2 uA without a bias branch
xmb nb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator, input pair and tail
* 10 um2 each for 1.6 mV of pair offset sigma (3.356 mV um), about 0.16 degree at the pins
* about 1.4 uA a side
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 mirror sp tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 vint sn tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator, mirror
* Regular pfet, so the mirror sits near 0.7 V, where vint works, and the pair's drains match. An lvt
* mirror at 1.2 V left about 2 mV (0.2 degree) of systematic offset with 150 of gain.
* 36 um2 each gives 1.4 mV of offset sigma at the mirror, 1.0 mV at the input (gm 21 against 29 uS).
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 vint mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* integrator, cap and zero
* The loop gain at 600 MHz and vosc 1.05 V is about twice that at 400 MHz and 1.25 V. A plain
* integrator rang at the first and crept at the second, so 35 kOhm in series with 0.6 pF puts a
* zero near 7.5 MHz, and a code change settles in 50 to 230 ns over the corners.
xrz vint zi vss sky130_fd_pr__res_high_po w=0.35 l=35
xci zi vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* trim stage
* Each half of the pair feeds a resistor to trim_n from a matched source, so trim_p - trim_n stays
* within the tail current times 80 kOhm (about +/-0.12 V at tt, below the restorer's hysteresis) and
* trim_n carries no signal current. With the other half tied to vdd, trim_n moved with the trim and
* the loop took microseconds. W/L 4 gives about 2 V/V from vint, which divides the integrator's
* finite-gain error by the same.
xmt2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 trim_p vint tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 dump trim_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 trim_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 dump pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrl trim_p trim_n vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd dump trim_n vss sky130_fd_pr__res_high_po w=0.35 l=80

.ends safiq_dcc
