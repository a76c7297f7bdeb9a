* SAFIQ ring-domain 6-to-1 mux

* Every input reaches out through the same gates: its own NAND2, one input of a NAND3 whose three
* stacks are rotated copies, and one input of a NOR2 whose two stacks are swapped copies. The old
* and-or-invert pairs put inputs at different stack heights and spread the delay by 190 ps.
.subckt safiq_mux_gates vosc vss in0 in1 in2 in3 in4 in5 e0 e1 e2 e3 e4 e5 out

* input NAND2s
* The enable sits next to the output, so a deselected input's edges stay off x and off the NAND3. With
* the input next to the output, the fall delay at ss and vosc 1.05 V grew by 4.5 ps from one place in
* the NAND3 to the next, a 12.4 ps spread.
* lvt for drive at vosc 1.05 V, 85 uA/um at L 0.15 against 42 for nfet_01v8, and 36 uA/um for
* pfet_01v8_lvt at L 0.35 against 21 (Vds 0.6, tables/*_gmid.csv); 1.5 um for fanout 3 onto the NAND3
xn_in0 nx0 in0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en0 x0 e0 nx0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in0 x0 in0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en0 x0 e0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_in1 nx1 in1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en1 x1 e1 nx1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in1 x1 in1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en1 x1 e1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_in2 nx2 in2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en2 x2 e2 nx2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in2 x2 in2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en2 x2 e2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_in3 nx3 in3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en3 x3 e3 nx3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in3 x3 in3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en3 x3 e3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_in4 nx4 in4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en4 x4 e4 nx4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in4 x4 in4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en4 x4 e4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_in5 nx5 in5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_en5 x5 e5 nx5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_in5 x5 in5 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_en5 x5 e5 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_x0 x0 vss 1f
cwire_x1 x1 vss 1f
cwire_x2 x2 vss 1f
cwire_x3 x3 vss 1f
cwire_x4 x4 vss 1f
cwire_x5 x5 vss 1f

* NAND3 of inputs 0 to 2, one stack per rotation
* three 2 um stacks of three pull down like one 2 um device; 4 um P, about 2.5 onto the NOR2
xn_a1 ya x0 na1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a2 na1 x1 na2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a3 na2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a4 ya x1 na4 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a5 na4 x2 na5 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a6 na5 x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a7 ya x2 na7 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a8 na7 x0 na8 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a9 na8 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_a0 ya x0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a1 ya x1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a2 ya x2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_ya ya vss 1f

* NAND3 of inputs 3 to 5
xn_b1 yb x3 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b2 nb1 x4 nb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b3 nb2 x5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b4 yb x4 nb4 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b5 nb4 x5 nb5 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b6 nb5 x3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b7 yb x5 nb7 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b8 nb7 x3 nb8 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b9 nb8 x4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_b0 yb x3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b1 yb x4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b2 yb x5 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_yb yb vss 1f

* NOR2 of the halves, one stack per order
* 5 um per stack device against 2 um N, about 2.5 onto the output stage. With the first sizes (1.5 um
* NAND3, 3.5 um NOR2) the NOR2 stopped switching at 600 MHz below vosc 1.1 V at ss.
xn_o1 z ya vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_o2 z yb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_o1 po1 ya vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_o2 z yb po1 vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_o3 po3 yb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_o4 z ya po3 vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_z z vss 1f

* output stage into the restorer's coupling cap
* 320 ps rise, 230 ps fall (10-90) into 100 fF at 1.05 V tt
xp_out out z vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_out out z vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_out out vss 5f
.ends safiq_mux_gates

* Tap inverter: the retiming flops hang on it instead of the ring node. Every clock-lane input carries
* the same inverter with dummy clock gates (safiq_mux_clock below), so all twelve ring
* nodes see the same load.
.subckt safiq_mux_tap vosc vss in clk
* minimum size on the ring node; 280 ps from the input's fall to clk rising at vosc 1.05 V tt
xn_tap clk in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_tap clk in vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_clk clk vss 1f
.ends safiq_mux_tap

* Retiming flops, rising-edge TSPC on the inverted tap, so both act at the input's falling edge.
* The enable must change while its input is low, within 830 ps of that edge at 600 MHz, so every
* device is lvt: with pfet_01v8 the first flops took 1.2 ns at vosc 1.05 V and lost an output edge
* on a select swap.
.subckt safiq_mux_retime vosc vss clk sel en

* synchroniser
* sel swings to 1.8 V, so its first stage is also the level-down inverter
* 0.84 um in the stacks and output stages, 0.42 um where a node is only precharged or pulled down
xp_c1 p1 clk vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_d1 x1 sel p1 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d1 x1 sel vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c2 y1 clk vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_x1 y1 x1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_c2 n2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_y1 q1b y1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_y1 q1b y1 n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_c3 n3 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q1b q1b vss 1f

* enable flop with set from the synchroniser
* q1b low sets en at once and holds it. en clears only when this flop clocks q1b in, one ring cycle
* later, so a newly selected input is always enabled before the old one is dropped.
xp_c4 p4 clk vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_d2 x2 q1b p4 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d2 x2 q1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c5 y2 clk vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_x2 y2 x2 n5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_c5 n5 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_y2 en y2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_y2 en y2 n6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_c6 n6 clk n7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_set n7 q1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_set en q1b vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_en en vss 2f
.ends safiq_mux_retime

* data lane, coarse code c selects input c
.subckt safiq_mux vosc vss in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out
xtap0 vosc vss in0 clk0 safiq_mux_tap
xtap1 vosc vss in1 clk1 safiq_mux_tap
xtap2 vosc vss in2 clk2 safiq_mux_tap
xtap3 vosc vss in3 clk3 safiq_mux_tap
xtap4 vosc vss in4 clk4 safiq_mux_tap
xtap5 vosc vss in5 clk5 safiq_mux_tap
xret0 vosc vss clk0 s0 e0 safiq_mux_retime
xret1 vosc vss clk1 s1 e1 safiq_mux_retime
xret2 vosc vss clk2 s2 e2 safiq_mux_retime
xret3 vosc vss clk3 s3 e3 safiq_mux_retime
xret4 vosc vss clk4 s4 e4 safiq_mux_retime
xret5 vosc vss clk5 s5 e5 safiq_mux_retime
xgates vosc vss in0 in1 in2 in3 in4 in5 e0 e1 e2 e3 e4 e5 out safiq_mux_gates
.ends safiq_mux

* Clock-lane mux: the data lane's gates and taps with input 0 always on, and on every tap the two
* retiming flops' clock gates as dummies, so a clock-lane tap loads its ring node like a data-lane tap.
.subckt safiq_mux_clock vosc vss in0 in1 in2 in3 in4 in5 out
xgates vosc vss in0 in1 in2 in3 in4 in5 vosc vss vss vss vss vss out safiq_mux_gates
xtap0 vosc vss in0 clk0 safiq_mux_tap
xtap1 vosc vss in1 clk1 safiq_mux_tap
xtap2 vosc vss in2 clk2 safiq_mux_tap
xtap3 vosc vss in3 clk3 safiq_mux_tap
xtap4 vosc vss in4 clk4 safiq_mux_tap
xtap5 vosc vss in5 clk5 safiq_mux_tap
xp_dummy0 vosc clk0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy0 vss clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp_dummy1 vosc clk1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy1 vss clk1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp_dummy2 vosc clk2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy2 vss clk2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp_dummy3 vosc clk3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy3 vss clk3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp_dummy4 vosc clk4 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy4 vss clk4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp_dummy5 vosc clk5 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn_dummy5 vss clk5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends safiq_mux_clock
