* SAFIQ loop filter: R1 and C1 with the preset divider
* C2 is the regulator's gate capacitor (safiq_ldo), so none is drawn here.

.subckt safiq_lpf vdd vss vctrl preset psel plow

* R1, two matched units
* 1.89 k each at tt, the same unit as the bias reference so that Icp R1 tracks
xr1a vctrl vr1 vss sky130_fd_pr__res_high_po w=1.41 l=7
xr1b vr1 vc1 vss sky130_fd_pr__res_high_po w=1.41 l=7

* C1
* 94 x 1.82 pF = 171 pF, zero near 248 kHz with R1
xc1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=94

* control inverters
* minimum logic, they drive only switch gates
xinv_pre_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_pre_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_sel_p pselb psel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_sel_n pselb psel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider supply switch
* With preset low this pfet is off and the string falls to vss, so the divider draws
* no current and the open tap switches see tap = 0 against vctrl (reverse Vgs, low leakage).
* 160 um for about 20 ohm, which pulls both taps down by 1 % against the unit
xsw_top vtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* divider, unit 245 ohm (w=5.73 l=3)
* 7 of 9 units under the tap give the middle tap, the top unit shorted 7 of 8 (high) and the
* bottom four shorted 3 of 5 (low, the bottom of a band's usable window, so that band search
* measures the band's whole reach).
* Thevenin about 380 ohm at the tap, 0.8 mA from vdd while preset is high
xrd1 vtop vhi vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd2 vhi vtap vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd3 vtap vd3 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd4 vd3 vd4 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd5 vd4 vd5 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd6 vd5 vd6 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd7 vd6 vd7 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd8 vd7 vd8 vss sky130_fd_pr__res_high_po w=5.73 l=3
xrd9 vd8 vss vss sky130_fd_pr__res_high_po w=5.73 l=3

* high tap select
* 80 um for about 40 ohm at vgs = -1.8 V
xsw_hi vhi pselb vtop vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low tap select, plow shorts the bottom four units
* 40 um for about 10 ohm at vgs = 1.8 V, so the low tap rises by under 1 % against the
* five units left (1.5 mA)
xsw_lo vd5 plow vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* preset switches on both capacitor nodes
* vc1: 80 um for about 70 ohm at 1.25 V, so even the low tap settles to 1 % within 0.65 us at ss
* vctrl: 4.7 pF through 1 k only, so a 5 um switch is enough and injects less at release
xsw_c1 vc1 presetb vtap vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw_ctrl vctrl presetb vtap vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads: tap bus, vctrl run to pump and regulator, presetb to three switches, plow to its switch
cwire_vtap vtap vss 20f
cwire_vctrl vctrl vss 10f
cwire_presetb presetb vss 10f
cwire_plow plow vss 5f

.ends safiq_lpf
