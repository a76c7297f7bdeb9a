* SAFIQ band bank
.subckt safiq_band vdd vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 band0 band1 band2

* Every ring node carries the same three MIM caps, each switched to ground by an nfet_01v8 with
* its band bit at vdd on the gate. At 0.78 vdd band 0 runs about twice as fast as band 7 (1.8 x
* at ff, where the MIM is low, 1.9 x at tt and 2.0 x at ss). Adjacent bands are at most 1.15 x
* apart, far less than the 1.8 x or more that each band tunes over its window.

* cap sizes
* 11.0, 24.1 and 50.1 fF at tt from 1.99 fF/um2 and 0.16 fF/um of edge, square plates.
* The node sits on the top plate so that the bottom plate's parasitic hangs on the switch side.

* switch sizes
* Each switch holds omega R C to 0.1 or less at the top of the fastest band that uses its cap,
* taken at ss where the switch is weakest (1351 Ohm um at Vgs 1.71 V and 125 C). ff gives 0.04 to
* 0.06 at its own band tops. Off, a switch adds about 0.8 fF/um of drain in series with its cap,
* so a wider switch slows band 0.
*   bit 0: 0.75 um, 1.8 kOhm against 12.7 fF, 0.1 at 700 MHz (band 1)
*   bit 1: 1.4 um, 0.97 kOhm against 27.7 fF, 0.1 at 590 MHz (band 2)
*   bit 2: 2.25 um, 0.60 kOhm against 57.6 fF, 0.1 at 460 MHz (band 4)

* wire estimates
* A 15 um met2 strap from each ring node at 0.1 fF/um, and each bottom plate's met3 to substrate
* at 12.4 aF/um2 and 41 aF/um of edge from the kit's extraction rules.

* node a0
xc0_a0 a0 m0_a0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_a0 m0_a0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_a0 a0 m1_a0 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_a0 m1_a0 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_a0 a0 m2_a0 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_a0 m2_a0 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_a0 m0_a0 vss 0.42f
cplate1_a0 m1_a0 vss 0.68f
cplate2_a0 m2_a0 vss 1.09f
cwire_a0 a0 vss 1.5f

* node a1
xc0_a1 a1 m0_a1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_a1 m0_a1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_a1 a1 m1_a1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_a1 m1_a1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_a1 a1 m2_a1 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_a1 m2_a1 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_a1 m0_a1 vss 0.42f
cplate1_a1 m1_a1 vss 0.68f
cplate2_a1 m2_a1 vss 1.09f
cwire_a1 a1 vss 1.5f

* node a2
xc0_a2 a2 m0_a2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_a2 m0_a2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_a2 a2 m1_a2 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_a2 m1_a2 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_a2 a2 m2_a2 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_a2 m2_a2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_a2 m0_a2 vss 0.42f
cplate1_a2 m1_a2 vss 0.68f
cplate2_a2 m2_a2 vss 1.09f
cwire_a2 a2 vss 1.5f

* node b0
xc0_b0 b0 m0_b0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_b0 m0_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_b0 b0 m1_b0 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_b0 m1_b0 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_b0 b0 m2_b0 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_b0 m2_b0 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_b0 m0_b0 vss 0.42f
cplate1_b0 m1_b0 vss 0.68f
cplate2_b0 m2_b0 vss 1.09f
cwire_b0 b0 vss 1.5f

* node b1
xc0_b1 b1 m0_b1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_b1 m0_b1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_b1 b1 m1_b1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_b1 m1_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_b1 b1 m2_b1 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_b1 m2_b1 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_b1 m0_b1 vss 0.42f
cplate1_b1 m1_b1 vss 0.68f
cplate2_b1 m2_b1 vss 1.09f
cwire_b1 b1 vss 1.5f

* node b2
xc0_b2 b2 m0_b2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_b2 m0_b2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_b2 b2 m1_b2 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_b2 m1_b2 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_b2 b2 m2_b2 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_b2 m2_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_b2 m0_b2 vss 0.42f
cplate1_b2 m1_b2 vss 0.68f
cplate2_b2 m2_b2 vss 1.09f
cwire_b2 b2 vss 1.5f

* node c0
xc0_c0 c0 m0_c0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_c0 m0_c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_c0 c0 m1_c0 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_c0 m1_c0 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_c0 c0 m2_c0 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_c0 m2_c0 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_c0 m0_c0 vss 0.42f
cplate1_c0 m1_c0 vss 0.68f
cplate2_c0 m2_c0 vss 1.09f
cwire_c0 c0 vss 1.5f

* node c1
xc0_c1 c1 m0_c1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_c1 m0_c1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_c1 c1 m1_c1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_c1 m1_c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_c1 c1 m2_c1 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_c1 m2_c1 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_c1 m0_c1 vss 0.42f
cplate1_c1 m1_c1 vss 0.68f
cplate2_c1 m2_c1 vss 1.09f
cwire_c1 c1 vss 1.5f

* node c2
xc0_c2 c2 m0_c2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_c2 m0_c2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_c2 c2 m1_c2 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_c2 m1_c2 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_c2 c2 m2_c2 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_c2 m2_c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_c2 m0_c2 vss 0.42f
cplate1_c2 m1_c2 vss 0.68f
cplate2_c2 m2_c2 vss 1.09f
cwire_c2 c2 vss 1.5f

* node d0
xc0_d0 d0 m0_d0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_d0 m0_d0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_d0 d0 m1_d0 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_d0 m1_d0 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_d0 d0 m2_d0 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_d0 m2_d0 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_d0 m0_d0 vss 0.42f
cplate1_d0 m1_d0 vss 0.68f
cplate2_d0 m2_d0 vss 1.09f
cwire_d0 d0 vss 1.5f

* node d1
xc0_d1 d1 m0_d1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_d1 m0_d1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_d1 d1 m1_d1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_d1 m1_d1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_d1 d1 m2_d1 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_d1 m2_d1 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_d1 m0_d1 vss 0.42f
cplate1_d1 m1_d1 vss 0.68f
cplate2_d1 m2_d1 vss 1.09f
cwire_d1 d1 vss 1.5f

* node d2
xc0_d2 d2 m0_d2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0_d2 m0_d2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xc1_d2 d2 m1_d2 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
xs1_d2 m1_d2 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xc2_d2 d2 m2_d2 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xs2_d2 m2_d2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
cplate0_d2 m0_d2 vss 0.42f
cplate1_d2 m1_d2 vss 0.68f
cplate2_d2 m2_d2 vss 1.09f
cwire_d2 d2 vss 1.5f

.ends safiq_band
