.subckt safiq_mux_gates vosc vss in0 in1 in2 in3 in4 in5 e0 e1 e2 e3 e4 e5 out

* and-or-invert, inputs 0 and 1
* lvt for drive at vosc 0.95 V, in next to the output in every leg so the six legs match
* 85 uA/um at 0.95 V against 42 for nfet_01v8 (L 0.15, Vds 0.6),
* tables/nfet_01v8_lvt_gmid.csv and nfet_01v8_gmid.csv
xn_in0 xa in0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en0 n0 e0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_in1 xa in1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en1 n1 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two-high, lvt because pfet_01v8 gives only 21 uA/um at 1.05 V (lvt 36 uA/um at l=0.35),
* tables/pfet_01v8_gmid.csv and pfet_01v8_lvt_gmid.csv (L 0.15 and 0.35, Vds 0.6)
xp_in0 pa in0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en0 pa e0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_in1 xa in1 pa vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en1 xa e1 pa vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_xa xa vss 1f

* and-or-invert, inputs 2 and 3
xn_in2 xb in2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en2 n2 e2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_in3 xb in3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en3 n3 e3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in2 pb in2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en2 pb e2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_in3 xb in3 pb vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en3 xb e3 pb vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_xb xb vss 1f

* and-or-invert, inputs 4 and 5
xn_in4 xc in4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en4 n4 e4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_in5 xc in5 n5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en5 n5 e5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in4 pc in4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en4 pc e4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_in5 xc in5 pc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_en5 xc e5 pc vosc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_xc xc vss 1f

* or of the three pairs
* drives the 15 fF predriver
xp_ora ob xa vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_orb ob xb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_orc ob xc vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three-high, 1.5 um to match the single pfet
xn_ora ob xa no1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_orb no1 xb no2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_orc no2 xc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_ob ob vss 1f

* buffer into the coupling cap
* fanout about 4 onto the output stage
xp_pre obb ob vosc vosc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_pre obb ob vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_obb obb vss 1f
* 320 ps rise, 230 ps fall (10-90) into 100 fF at 1.05 V tt
xp_out out obb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_out out obb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_out out vss 5f
.ends safiq_mux_gates

.subckt safiq_mux_retime vosc vss clk sel en

* synchroniser, falling-edge TSPC
* sel swings to 1.8 V, so this stage is also the level-down inverter; minimum size
xp_d1 x1 sel vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_c1 x1 clk nx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_d1 nx1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_x1 y1 x1 py1 vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cy1 py1 clk vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_cy1 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_y1 q1b y1 pq1 vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cq1 pq1 clk vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_y1 q1b y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_q1b q1b vss 1f

* enable flop with set from the synchroniser
* q1b low sets en at once and holds it. en clears only when this flop clocks q1b in, one ring cycle
* later, so a newly selected input is always enabled before the old one is dropped.
xp_d2 x2 q1b vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_c2 x2 clk nx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_d2 nx2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_x2 y2 x2 py2 vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cy2 py2 clk vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_cy2 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_y2 en y2 pq2 vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cq2 pq2 clk vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_y2 en y2 nq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_set nq2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_set en q1b vosc vosc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_en en vss 2f
.ends safiq_mux_retime

.subckt safiq_mux vosc vss in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out
xret0 vosc vss in0 s0 e0 safiq_mux_retime
xret1 vosc vss in1 s1 e1 safiq_mux_retime
xret2 vosc vss in2 s2 e2 safiq_mux_retime
xret3 vosc vss in3 s3 e3 safiq_mux_retime
xret4 vosc vss in4 s4 e4 safiq_mux_retime
xret5 vosc vss in5 s5 e5 safiq_mux_retime
xgates vosc vss in0 in1 in2 in3 in4 in5 e0 e1 e2 e3 e4 e5 out safiq_mux_gates
.ends safiq_mux
