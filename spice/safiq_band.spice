* SAFIQ band bank
.subckt safiq_band vdd vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 band0 band1 band2
* MIM 2.4, 4.8 and 9.6 fF per node, switches 0.42, 0.42 and 0.84 um
xc0_a0 a0 m0_a0 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_a0 m0_a0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_a0 a0 m1_a0 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_a0 m1_a0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_a0 a0 m2_a0 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_a0 m2_a0 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_a1 a1 m0_a1 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_a1 m0_a1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_a1 a1 m1_a1 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_a1 m1_a1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_a1 a1 m2_a1 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_a1 m2_a1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_a2 a2 m0_a2 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_a2 m0_a2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_a2 a2 m1_a2 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_a2 m1_a2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_a2 a2 m2_a2 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_a2 m2_a2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_b0 b0 m0_b0 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_b0 m0_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_b0 b0 m1_b0 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_b0 m1_b0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_b0 b0 m2_b0 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_b0 m2_b0 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_b1 b1 m0_b1 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_b1 m0_b1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_b1 b1 m1_b1 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_b1 m1_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_b1 b1 m2_b1 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_b1 m2_b1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_b2 b2 m0_b2 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_b2 m0_b2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_b2 b2 m1_b2 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_b2 m1_b2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_b2 b2 m2_b2 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_b2 m2_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_c0 c0 m0_c0 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_c0 m0_c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_c0 c0 m1_c0 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_c0 m1_c0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_c0 c0 m2_c0 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_c0 m2_c0 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_c1 c1 m0_c1 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_c1 m0_c1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_c1 c1 m1_c1 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_c1 m1_c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_c1 c1 m2_c1 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_c1 m2_c1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_c2 c2 m0_c2 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_c2 m0_c2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_c2 c2 m1_c2 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_c2 m1_c2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_c2 c2 m2_c2 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_c2 m2_c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_d0 d0 m0_d0 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_d0 m0_d0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_d0 d0 m1_d0 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_d0 m1_d0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_d0 d0 m2_d0 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_d0 m2_d0 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_d1 d1 m0_d1 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_d1 m0_d1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_d1 d1 m1_d1 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_d1 m1_d1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_d1 d1 m2_d1 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_d1 m2_d1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0_d2 d2 m0_d2 sky130_fd_pr__cap_mim_m3_1 w=1.095 l=1.095
xs0_d2 m0_d2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_d2 d2 m1_d2 sky130_fd_pr__cap_mim_m3_1 w=1.549 l=1.549
xs1_d2 m1_d2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_d2 d2 m2_d2 sky130_fd_pr__cap_mim_m3_1 w=2.191 l=2.191
xs2_d2 m2_d2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends safiq_band
