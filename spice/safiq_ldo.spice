* SAFIQ ring supply: native NMOS follower from vctrl

.subckt safiq_ldo vdd vss vctrl vosc

* gate RC, pole near 34 MHz
* The gate capacitor doubles as the loop filter's C2, so its value is set by the loop.
xrg vctrl vgate vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xcg vgate vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=4

* pass device
* 300 um at L = 0.59 drops 0.25 V at 3 mA at ss with vctrl at vdd - 0.2 V.
* Rejection is set by gds/gm rather than by the gate, and gm/gds is only 8.9 near 10 uA/um
* (tables/nfet_03v3_nvt_gmid.csv, nearest row L 0.5, Vgs 0, Vds 0.6). A wider device loses
* rejection through Cgs and Cgd, and L = 0.6 and above is a separate model bin with about 0.3 V
* more threshold (3.5 uA/um at Vgs 0 in the same table, against 12.8 at L 0.5).
xpass vdd vgate vosc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.59 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feed-forward sink
* The pass device leaks rail ripple into vosc through its gds. A native device of the same length
* with its gate coupled to vdd takes out about the same current, because its gm tracks the pass
* device's gm over corners and gm/gds is near 9 for both. It works above the 0.4 MHz corner of the
* gate coupling only.
* 40 um, about a seventh of the pass device, 0.13 to 0.4 mA at Vgs = 0. At 30 um the window's top
* at ss kept 25.7 dB at 10 MHz, and 50 um cancels past the ripple at ff (26.5 dB).
xff vosc vff vss vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.59 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 pF and 195 k, so the gate follows vdd above 0.4 MHz and sits at vss in dc
xcff vdd vff sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrff vff vss vss sky130_fd_pr__res_high_po w=0.35 l=210

* output capacitor, 17 x 1.82 pF
xcout vosc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* bleeder, about 30 uA at 1.2 V
xrb vosc vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* wire loads: gate strap, sink gate and the ring supply trunk
cwire_vgate vgate vss 10f
cwire_vff vff vss 5f
cwire_vosc vosc vss 50f

.ends safiq_ldo
