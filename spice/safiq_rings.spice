* SAFIQ four-ring quadrature core
.subckt safiq_rings vosc vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb

* ring inverters
* PMOS is lvt at its minimum L of 0.35 because pfet_01v8 at 0.3 gives only 2.4 uA/um at 1 V
* against 32 for lvt (tables/pfet_01v8_gmid.csv, pfet_01v8_lvt_gmid.csv, Vds 0.6).
* NMOS at its minimum L of 0.15 and both widths 15 % over the first drawing, so band 0 at ss reaches
* 600 MHz below the high preset with the drawn wiring (Design failures, "Band 0 short of the high
* preset at ss").
xn_a0 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_a0 a1 a0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_a1 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_a1 a2 a1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_a2 a0 a2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_a2 a0 a2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_b0 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_b0 b1 b0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_b1 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_b1 b2 b1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_b2 b0 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_b2 b0 b2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_c0 c1 c0 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_c0 c1 c0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_c1 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_c1 c2 c1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_c2 c0 c2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_c2 c0 c2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_d0 d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_d0 d1 d0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_d1 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_d1 d2 d1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
xn_d2 d0 d2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_d2 d0 d2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08

* cross-coupled inverters a-c and b-d
* 1/0.3 and 1/0.35 take every symmetric start out of the A = C, B = D state within 25 ns,
* where 0.42/0.5 left most bands there for 50 ns
xnx_ac0 c0 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ac0 c0 a0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_ca0 a0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ca0 a0 c0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_bd0 d0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_bd0 d0 b0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_db0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_db0 b0 d0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_ac1 c1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ac1 c1 a1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_ca1 a1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ca1 a1 c1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_bd1 d1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_bd1 d1 b1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_db1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_db1 b1 d1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_ac2 c2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ac2 c2 a2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_ca2 a2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_ca2 a2 c2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_bd2 d2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_bd2 d2 b2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx_db2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_db2 b2 d2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mode select
* Followers pull a node toward its source whichever way it leads, so the quadrature loop can run
* backwards. Into b(j) one inverter from a(j+1) lands 30 degrees early and one from c(j+2) 30 degrees
* late, and into d(j) the same from c(j+1) and a(j+2). Their pull is a spring toward the wanted place.
* In the reversed mode both land 150 degrees off the node, which removes that mode. They are
* current-starved from the feedback bias so the spring tracks the followers over corners. The early
* one gets 25 uA and the late one 10 uA, which moves the spring early to cancel the feedback
* followers' late push, so mid code lands near 90 degrees. A weaker spring bends the fine curve into
* an S, a stronger one narrows the range (Design failures, "Ring order of the drawn rings").
* inputs 0.84/0.15 and 0.84/0.35 lvt, so the A/C nodes carry little more gate than B/D; the tails are
* 5 and 2 units of the 5 uA feedback unit
xnm_ab0 b0 a1 nm_ab0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ab0 nm_ab0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_ab0 b0 a1 pm_ab0 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ab0 pm_ab0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_cb0 b0 c2 nm_cb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cb0 nm_cb0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_cb0 b0 c2 pm_cb0 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cb0 pm_cb0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xnm_cd0 d0 c1 nm_cd0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cd0 nm_cd0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_cd0 d0 c1 pm_cd0 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cd0 pm_cd0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_ad0 d0 a2 nm_ad0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ad0 nm_ad0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_ad0 d0 a2 pm_ad0 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ad0 pm_ad0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xnm_ab1 b1 a2 nm_ab1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ab1 nm_ab1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_ab1 b1 a2 pm_ab1 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ab1 pm_ab1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_cb1 b1 c0 nm_cb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cb1 nm_cb1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_cb1 b1 c0 pm_cb1 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cb1 pm_cb1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xnm_cd1 d1 c2 nm_cd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cd1 nm_cd1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_cd1 d1 c2 pm_cd1 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cd1 pm_cd1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_ad1 d1 a0 nm_ad1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ad1 nm_ad1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_ad1 d1 a0 pm_ad1 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ad1 pm_ad1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xnm_ab2 b2 a0 nm_ab2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ab2 nm_ab2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_ab2 b2 a0 pm_ab2 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ab2 pm_ab2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_cb2 b2 c1 nm_cb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cb2 nm_cb2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_cb2 b2 c1 pm_cb2 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cb2 pm_cb2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xnm_cd2 d2 c0 nm_cd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_cd2 nm_cd2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpm_cd2 d2 c0 pm_cd2 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_cd2 pm_cd2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xnm_ad2 d2 a1 nm_ad2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmt_ad2 nm_ad2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xpm_ad2 d2 a1 pm_ad2 vosc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmt_ad2 pm_ad2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* followers: early a->b c->d, late c->b a->d, feedback d->a b->c
* Source followers lvt in both halves against the dead zone, vth 0.62 for the n half (0.77 regular)
* at L 0.15 and 0.28 for the p half at L 0.35 (Vds 0.6, tables/nfet_01v8_lvt_gmid.csv,
* nfet_01v8_gmid.csv, pfet_01v8_lvt_gmid.csv). 2 um, so the tail and not the follower sets the pull up
* to the 46 uA that a tail carries at the end codes.
* Tails for matching, off the ring nodes, about 1.3 % (N) and 3.5 % (P) of current sigma, and the P
* tail at L 0.5 to leave the N mirror under it in saturation at vosc 1 V (Design failures,
* "Follower tails at minimum length").
* followers column 0
xtp_ab0 pt_ab0 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ab0 pt_ab0 a0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ab0 nt_ab0 a0 b0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ab0 nt_ab0 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cd0 pt_cd0 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cd0 pt_cd0 c0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cd0 nt_cd0 c0 d0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cd0 nt_cd0 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cb0 pt_cb0 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cb0 pt_cb0 c0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cb0 nt_cb0 c0 b0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cb0 nt_cb0 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_ad0 pt_ad0 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ad0 pt_ad0 a0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ad0 nt_ad0 a0 d0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ad0 nt_ad0 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_da0 pt_da0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_da0 pt_da0 d0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_da0 nt_da0 d0 a0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_da0 nt_da0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_bc0 pt_bc0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_bc0 pt_bc0 b0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_bc0 nt_bc0 b0 c0 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_bc0 nt_bc0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* followers column 1
xtp_ab1 pt_ab1 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ab1 pt_ab1 a1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ab1 nt_ab1 a1 b1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ab1 nt_ab1 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cd1 pt_cd1 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cd1 pt_cd1 c1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cd1 nt_cd1 c1 d1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cd1 nt_cd1 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cb1 pt_cb1 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cb1 pt_cb1 c1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cb1 nt_cb1 c1 b1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cb1 nt_cb1 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_ad1 pt_ad1 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ad1 pt_ad1 a1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ad1 nt_ad1 a1 d1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ad1 nt_ad1 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_da1 pt_da1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_da1 pt_da1 d1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_da1 nt_da1 d1 a1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_da1 nt_da1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_bc1 pt_bc1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_bc1 pt_bc1 b1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_bc1 nt_bc1 b1 c1 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_bc1 nt_bc1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* followers column 2
xtp_ab2 pt_ab2 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ab2 pt_ab2 a2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ab2 nt_ab2 a2 b2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ab2 nt_ab2 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cd2 pt_cd2 vbp_e vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cd2 pt_cd2 c2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cd2 nt_cd2 c2 d2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cd2 nt_cd2 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_cb2 pt_cb2 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_cb2 pt_cb2 c2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_cb2 nt_cb2 c2 b2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_cb2 nt_cb2 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_ad2 pt_ad2 vbp_l vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_ad2 pt_ad2 a2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_ad2 nt_ad2 a2 d2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_ad2 nt_ad2 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_da2 pt_da2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_da2 pt_da2 d2 a2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_da2 nt_da2 d2 a2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_da2 nt_da2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp_bc2 pt_bc2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn_bc2 pt_bc2 b2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp_bc2 nt_bc2 b2 c2 vosc sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_bc2 nt_bc2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends safiq_rings
