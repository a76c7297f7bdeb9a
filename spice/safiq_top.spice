* SAFIQ analog top: the leaf cells wired as one PLL

* Everything on vosc, so the oscillator bench can drive vctrl directly
.subckt safiq_core vdd vss vctrl idac band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ selp0 selp1 selp2 selp3 selp4 selp5 seln0 seln1 seln2 seln3 seln4 seln5
+ mux_clk_p mux_clk_n mux_dat_p mux_dat_n

* ring supply
xldo vdd vss vctrl vosc safiq_ldo

* oscillator core
xrings vosc vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_rings
xband vdd vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 band0 band1 band2 safiq_band
xdac vdd vosc vss idac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_dac

* clock-lane muxes on the A/C taps
* Inputs run in phase order (0, 60, ... 300 degrees), so the N mux is the P mux turned by three inputs.
* Only the first input is enabled, and the other five make every A/C node carry two mux inputs and
* two tap inverters, like every B/D node.
xmux_clk_p vosc vss a0 c1 a2 c0 a1 c2 mux_clk_p safiq_mux_clock
xmux_clk_n vosc vss c0 a1 c2 a0 c1 a2 mux_clk_n safiq_mux_clock

* data-lane muxes on the B/D taps, coarse code c selects input c
xmux_dat_p vosc vss b0 d1 b2 d0 b1 d2 selp0 selp1 selp2 selp3 selp4 selp5 mux_dat_p safiq_mux
xmux_dat_n vosc vss d0 b1 d2 b0 d1 b2 seln0 seln1 seln2 seln3 seln4 seln5 mux_dat_n safiq_mux
.ends safiq_core

.subckt safiq_top vdd vss ref en cp_en preset psel plow icp0 icp1 band0 band1 band2 msel0 msel1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 selp0 selp1 selp2 selp3 selp4 selp5
+ seln0 seln1 seln2 seln3 seln4 seln5 clk_p clk_n dat_p dat_n fb div2

* bias, detector, pump, filter
xbias vdd vss en icp0 icp1 icp idac safiq_bias
xpfd vdd vss ref fb up upb dn dnb safiq_pfd
xcp vdd vss cp_en icp up upb dn dnb vctrl safiq_cp
xlpf vdd vss vctrl preset psel plow safiq_lpf

* ring supply, oscillator core and ring-domain muxes
xcore vdd vss vctrl idac band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ selp0 selp1 selp2 selp3 selp4 selp5 seln0 seln1 seln2 seln3 seln4 seln5
+ mux_clk_p mux_clk_n mux_dat_p mux_dat_n safiq_core

* pair restorers up to vdd, both edges of a lane from the crossings of its P and N mux outputs
* The clock lane's trims are both on the corrector's reference, so the two lanes have the same delay.
xlvl_clk vdd vss mux_clk_p mux_clk_n trim_ref trim_ref lvl_clk_p lvl_clk_n safiq_pair_lvl
xlvl_dat vdd vss mux_dat_p mux_dat_n trim_dat trim_ref lvl_dat_p lvl_dat_n safiq_pair_lvl

* output buffers
xbuf_clk vdd vss lvl_clk_p lvl_clk_n clk_p clk_n safiq_buf_pair
xbuf_dat vdd vss lvl_dat_p lvl_dat_n dat_p dat_n safiq_buf_pair

* data-lane duty corrector, from the pins into the data restorer's trim
xdcc vdd vss dat_p dat_n trim_dat trim_ref safiq_dcc

* feedback divider from the clock-P restorer
* The clock-N restorer drives an identical divide-by-2 with open outputs so that both lanes see the same load.
xdiv2 vdd vss lvl_clk_p div2_q div2_qb safiq_div2
xdiv2_dummy vdd vss lvl_clk_n dummy_q dummy_qb safiq_div2
xdiv456 vdd vss div2_q msel0 msel1 fb safiq_div456

* divide-by-2 clock to the logic's gain counter, about 25 fF of clock pin and route
* Taken from qb, so q keeps the divide-by-4/5/6 as its only load and both dividers load their
* restorers alike.
xbuf_div2 vdd vss div2_qb div2 safiq_buf
.ends safiq_top
