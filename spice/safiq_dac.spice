* SAFIQ fine-phase current DAC
.subckt safiq_dac vdd vosc vss idac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb

* reference, four 2.5 uA cells
* L 2 for matching, 1.2 % a cell from 5.86 mV um over sqrt(4 um2) at gm/ID 4
xref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* units of three cells (7.5 uA), t high steers to late
* The late switches are lvt 1/0.15, because their sources sit on the late master, up to about 0.9 V
* with every unit late. Regular 0.42/0.15 switches ran out of gate drive there and passed 76 % of
* the late current at tt and 55 % at ss, which took the last codes of every region short.
xu0 u0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl0 vbn_l t0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse0 vbn_e t0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1 u1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl1 vbn_l t1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse1 vbn_e t1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2 u2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl2 vbn_l t2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse2 vbn_e t2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl3 vbn_l t3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse3 vbn_e t3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl4 vbn_l t4 u4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse4 vbn_e t4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu5 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl5 vbn_l t5 u5 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse5 vbn_e t5 u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu6 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl6 vbn_l t6 u6 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse6 vbn_e t6 u6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu7 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl7 vbn_l t7 u7 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse7 vbn_e t7 u7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu8 u8 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl8 vbn_l t8 u8 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse8 vbn_e t8 u8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu9 u9 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl9 vbn_l t9 u9 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse9 vbn_e t9 u9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu10 u10 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl10 vbn_l t10 u10 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse10 vbn_e t10 u10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu11 u11 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xsl11 vbn_l t11 u11 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse11 vbn_e t11 u11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* floors, three cells late and one early
* The first tenth of the late current moves b by about 10 degrees as the late followers turn on, and
* the rest by 6 degrees a tenth, so the late group never runs below 7.5 uA. The early cell trims the
* range: without it the regions spanned up to 62.8 degrees at ff and 62.5 at ss.
xul0 vbn_l idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xue0 vbn_e idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback and mode group, eight cells (20 uA)
xufb vbn_fb idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* masters, built of the follower tails' units so every tail copies exactly
* Early and late: two units, so a tail carries half its group. Feedback: four units, so a unit is 5 uA.
* The P masters sit on vosc so the P tails track it.
xmn_e vbn_e vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmc_e vbp_e vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmp_e vbp_e vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xmn_l vbn_l vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmc_l vbp_l vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmp_l vbp_l vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xmn_fb vbn_fb vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmc_fb vbp_fb vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmp_fb vbp_fb vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
.ends safiq_dac
