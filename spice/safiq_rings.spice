* SAFIQ four-ring quadrature core
.subckt safiq_rings vosc vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb
* ring inverters
* PMOS is lvt at its minimum L of 0.35 because pfet_01v8 at 0.3 gives only 2.4 uA/um at 1 V
* against 32 for lvt, and 5 um of it balances the 4 um nfet at 40 uA/um
* (tables/pfet_01v8_gmid.csv, pfet_01v8_lvt_gmid.csv, nfet_01v8_gmid.csv, Vds 0.6)
xn_a0 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a0 a1 a0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_a1 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a1 a2 a1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_a2 a0 a2 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a2 a0 a2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_b0 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b0 b1 b0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_b1 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b1 b2 b1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_b2 b0 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b2 b0 b2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_c0 c1 c0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_c0 c1 c0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_c1 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_c1 c2 c1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_c2 c0 c2 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_c2 c0 c2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_d0 d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_d0 d1 d0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_d1 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_d1 d2 d1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_d2 d0 d2 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_d2 d0 d2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cross-coupled inverters a-c and b-d, they break the A = C, B = D state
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
* Followers pull a node toward its source whichever way it leads, so the quadrature loop runs in either direction
* and a symmetric start can settle with B leading A. One weak inverter from a(j+1) and one from c(j+2) into b(j)
* land 30 degrees either side of the wanted b(j) and 150 degrees away in the reversed mode, which removes it.
xns_ab0 b0 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps_ab0 b0 a1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt_cb0 b0 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt_cb0 b0 c2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns_ab1 b1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps_ab1 b1 a2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt_cb1 b1 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt_cb1 b1 c0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns_ab2 b2 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps_ab2 b2 a0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt_cb2 b2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt_cb2 b2 c1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* followers: early a->b c->d, late c->b a->d, feedback d->a b->c
* lvt in both halves against the dead zone, vth 0.62 for the n half (0.77 regular) at L 0.15
* and 0.28 for the p half at L 0.35 (Vds 0.6, tables/nfet_01v8_lvt_gmid.csv, nfet_01v8_gmid.csv,
* pfet_01v8_lvt_gmid.csv)
* followers column 0
xtp_ab0 pt_ab0 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ab0 pt_ab0 a0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ab0 nt_ab0 a0 b0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ab0 nt_ab0 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cd0 pt_cd0 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cd0 pt_cd0 c0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cd0 nt_cd0 c0 d0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cd0 nt_cd0 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cb0 pt_cb0 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cb0 pt_cb0 c0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cb0 nt_cb0 c0 b0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cb0 nt_cb0 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_ad0 pt_ad0 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ad0 pt_ad0 a0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ad0 nt_ad0 a0 d0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ad0 nt_ad0 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_da0 pt_da0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_da0 pt_da0 d0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_da0 nt_da0 d0 a0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_da0 nt_da0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_bc0 pt_bc0 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_bc0 pt_bc0 b0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_bc0 nt_bc0 b0 c0 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_bc0 nt_bc0 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* followers column 1
xtp_ab1 pt_ab1 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ab1 pt_ab1 a1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ab1 nt_ab1 a1 b1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ab1 nt_ab1 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cd1 pt_cd1 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cd1 pt_cd1 c1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cd1 nt_cd1 c1 d1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cd1 nt_cd1 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cb1 pt_cb1 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cb1 pt_cb1 c1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cb1 nt_cb1 c1 b1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cb1 nt_cb1 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_ad1 pt_ad1 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ad1 pt_ad1 a1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ad1 nt_ad1 a1 d1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ad1 nt_ad1 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_da1 pt_da1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_da1 pt_da1 d1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_da1 nt_da1 d1 a1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_da1 nt_da1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_bc1 pt_bc1 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_bc1 pt_bc1 b1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_bc1 nt_bc1 b1 c1 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_bc1 nt_bc1 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* followers column 2
xtp_ab2 pt_ab2 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ab2 pt_ab2 a2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ab2 nt_ab2 a2 b2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ab2 nt_ab2 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cd2 pt_cd2 vbp_e vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cd2 pt_cd2 c2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cd2 nt_cd2 c2 d2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cd2 nt_cd2 vbn_e vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_cb2 pt_cb2 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_cb2 pt_cb2 c2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_cb2 nt_cb2 c2 b2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_cb2 nt_cb2 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_ad2 pt_ad2 vbp_l vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_ad2 pt_ad2 a2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_ad2 nt_ad2 a2 d2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_ad2 nt_ad2 vbn_l vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_da2 pt_da2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_da2 pt_da2 d2 a2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_da2 nt_da2 d2 a2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_da2 nt_da2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp_bc2 pt_bc2 vbp_fb vosc vosc sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn_bc2 pt_bc2 b2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp_bc2 nt_bc2 b2 c2 vosc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_bc2 nt_bc2 vbn_fb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimates
cwire_a0 a0 vss 5e-15
cwire_a1 a1 vss 5e-15
cwire_a2 a2 vss 5e-15
cwire_b0 b0 vss 5e-15
cwire_b1 b1 vss 5e-15
cwire_b2 b2 vss 5e-15
cwire_c0 c0 vss 5e-15
cwire_c1 c1 vss 5e-15
cwire_c2 c2 vss 5e-15
cwire_d0 d0 vss 5e-15
cwire_d1 d1 vss 5e-15
cwire_d2 d2 vss 5e-15
.ends safiq_rings
