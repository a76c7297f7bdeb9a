SAFIQ clock path from level restorer to dividers, tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/safiq_lvl.spice
.include ../spice/safiq_buf.spice
.include ../spice/safiq_div2.spice
.include ../spice/safiq_div456.spice
.option method=trap
.temp 27

.param fin=600e6 sel0v=0 sel1v=1.8
.param period={1/fin}

* separate supply per block for power
vdd_lvl vdd_lvl 0 1.8
vdd_buf vdd_buf 0 1.8
vdd_div2 vdd_div2 0 1.8
vdd_div456 vdd_div456 0 1.8
vosc vosc 0 1.1

* ring-domain clock, a kit inverter on vosc like the mux output
* pfet/nfet = 3.5 gives a 50 % duty cycle at 1.1 V, so the restorer sees a clean 50 % input
vsrc src 0 pulse(0 1.1 0 100p 100p {period/2-100p} {period})
rsrc src srcr 1k
xmring_n ring srcr 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmring_p ring srcr vosc vosc sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* clock path under test
xlvl vdd_lvl 0 ring lo safiq_lvl
vbufin lo lo_buf 0
xbuf vdd_buf 0 lo_buf ck safiq_buf
cpin ck 0 25f
vd2in lo lo_d2 0
xdiv2 vdd_div2 0 lo_d2 q qb safiq_div2
cqb qb 0 2f
vsel0 sel0 0 {sel0v}
vsel1 sel1 0 {sel1v}
xdiv456 vdd_div456 0 q sel0 sel1 fb safiq_div456
cpfd fb 0 10f

* forced power-up state of the divider, stored nodes an = ~a, b, cn = ~c
.param ic_an=1.8 ic_b=1.8 ic_cn=1.8
* every stage of each flop is set, so the state holds whichever clock phase the operating point finds
.ic v(xdiv456.a1)={ic_an} v(xdiv456.a2)={1.8-ic_an} v(xdiv456.an)={ic_an}
.ic v(xdiv456.b1)={ic_b} v(xdiv456.b2)={1.8-ic_b} v(xdiv456.b)={ic_b}
.ic v(xdiv456.c1)={ic_cn} v(xdiv456.c2)={1.8-ic_cn} v(xdiv456.cn)={ic_cn}

.control
set num_threads=1

* 600 MHz, divide by 12, divider released from state 010
tran 33p 100n
let per = 1/600e6
meas tran t_ring_r when v(ring)=0.55 rise=1 td=60n
meas tran t_ring_f when v(ring)=0.55 fall=1 td=$&t_ring_r
meas tran t_ring_r2 when v(ring)=0.55 rise=1 td=$&t_ring_f
let ring_duty = (t_ring_f - t_ring_r)/(t_ring_r2 - t_ring_r)
meas tran t_lo_r when v(lo)=0.9 rise=1 td=$&t_ring_r
meas tran t_lo_f when v(lo)=0.9 fall=1 td=$&t_ring_f
meas tran t_lo_r2 when v(lo)=0.9 rise=1 td=$&t_lo_f
let lvl_duty = (t_lo_f - t_lo_r)/(t_lo_r2 - t_lo_r)
let lvl_delay_r = t_lo_r - t_ring_r
let lvl_delay_f = t_lo_f - t_ring_f
meas tran t_ck_r when v(ck)=0.9 rise=1 td=$&t_lo_r
meas tran t_ck_f when v(ck)=0.9 fall=1 td=$&t_lo_f
meas tran t_ck_r2 when v(ck)=0.9 rise=1 td=$&t_ck_f
let buf_duty = (t_ck_f - t_ck_r)/(t_ck_r2 - t_ck_r)
let buf_delay_r = t_ck_r - t_lo_r
let buf_delay_f = t_ck_f - t_lo_f
meas tran t20r when v(ck)=0.36 rise=1 td=$&t_lo_r
meas tran t80r when v(ck)=1.44 rise=1 td=$&t_lo_r
meas tran t80f when v(ck)=1.44 fall=1 td=$&t_lo_f
meas tran t20f when v(ck)=0.36 fall=1 td=$&t_lo_f
let buf_rise = t80r - t20r
let buf_fall = t20f - t80f
print ring_duty lvl_duty lvl_delay_r lvl_delay_f
print buf_duty buf_delay_r buf_delay_f buf_rise buf_fall

meas tran t_q_r when v(q)=0.9 rise=1 td=60n
meas tran t_q_r2 when v(q)=0.9 rise=2 td=60n
let td_q = t_q_r - per
meas tran t_lo_q when v(lo)=0.9 rise=1 td=$&td_q
meas tran t_qb_f when v(qb)=0.9 fall=1 td=$&t_lo_q
let div2_ratio = (t_q_r2 - t_q_r)/per
let div2_clk_q = t_q_r - t_lo_q
let div2_clk_qb = t_qb_f - t_lo_q
print div2_ratio div2_clk_q div2_clk_qb

meas tran t_fb_1 when v(fb)=0.9 rise=1 td=60n
meas tran t_fb_2 when v(fb)=0.9 rise=2 td=60n
let ratio_sel10 = (t_fb_2 - t_fb_1)/per
let td_fb = t_fb_1 - 2*per
meas tran t_q_fb when v(q)=0.9 rise=1 td=$&td_fb
let div456_delay = t_fb_1 - t_q_fb
print ratio_sel10 div456_delay
meas tran t_fb_1 when v(fb)=0.9 rise=1
meas tran t_fb_2 when v(fb)=0.9 rise=2
meas tran t_fb_3 when v(fb)=0.9 rise=3
meas tran t_fb_4 when v(fb)=0.9 rise=4
let startup_sel10_1 = (t_fb_2 - t_fb_1)/per
let startup_sel10_2 = (t_fb_3 - t_fb_2)/per
let startup_sel10_3 = (t_fb_4 - t_fb_3)/per
print t_fb_1 startup_sel10_1 startup_sel10_2 startup_sel10_3

* charge into each clock pin over one rising edge
let tq0 = t_lo_r - per/4
let tq1 = t_lo_r + per/4
meas tran q_d2 integ i(vd2in) from=$&tq0 to=$&tq1
meas tran q_buf integ i(vbufin) from=$&tq0 to=$&tq1
let cin_div2 = q_d2/1.8
let cin_buf = q_buf/1.8
print cin_div2 cin_buf

* power over two feedback periods
let tp0 = 60n
let tp1 = 60n + 24*per
meas tran i_lvl avg i(vdd_lvl) from=$&tp0 to=$&tp1
meas tran i_buf avg i(vdd_buf) from=$&tp0 to=$&tp1
meas tran i_div2 avg i(vdd_div2) from=$&tp0 to=$&tp1
meas tran i_div456 avg i(vdd_div456) from=$&tp0 to=$&tp1
let p_lvl_uw = -1.8e6*i_lvl
let p_buf_uw = -1.8e6*i_buf
let p_div2_uw = -1.8e6*i_div2
let p_div456_uw = -1.8e6*i_div456
print p_lvl_uw p_buf_uw p_div2_uw p_div456_uw

* divide by 8 from state 101
alterparam sel1v=0
alterparam ic_an=0
alterparam ic_b=0
alterparam ic_cn=0
reset
tran 33p 70n
let per = 1/600e6
meas tran t_fb_1 when v(fb)=0.9 rise=1
meas tran t_fb_2 when v(fb)=0.9 rise=2
meas tran t_fb_3 when v(fb)=0.9 rise=3
meas tran t_fb_4 when v(fb)=0.9 rise=4
let startup_sel00_1 = (t_fb_2 - t_fb_1)/per
let startup_sel00_2 = (t_fb_3 - t_fb_2)/per
let startup_sel00_3 = (t_fb_4 - t_fb_3)/per
print t_fb_1 startup_sel00_1 startup_sel00_2 startup_sel00_3

* divide by 10 from state 010
alterparam sel0v=1.8
alterparam ic_an=1.8
alterparam ic_b=1.8
alterparam ic_cn=1.8
reset
tran 33p 70n
let per = 1/600e6
meas tran t_fb_1 when v(fb)=0.9 rise=1
meas tran t_fb_2 when v(fb)=0.9 rise=2
meas tran t_fb_3 when v(fb)=0.9 rise=3
meas tran t_fb_4 when v(fb)=0.9 rise=4
let startup_sel01_1 = (t_fb_2 - t_fb_1)/per
let startup_sel01_2 = (t_fb_3 - t_fb_2)/per
let startup_sel01_3 = (t_fb_4 - t_fb_3)/per
print t_fb_1 startup_sel01_1 startup_sel01_2 startup_sel01_3

* 400 MHz, divide by 12 from state 101
alterparam sel0v=0
alterparam sel1v=1.8
alterparam ic_an=0
alterparam ic_b=0
alterparam ic_cn=0
alterparam fin=400e6
reset
tran 50p 120n
let per = 1/400e6
meas tran t_lo_r when v(lo)=0.9 rise=1 td=60n
meas tran t_lo_f when v(lo)=0.9 fall=1 td=$&t_lo_r
meas tran t_lo_r2 when v(lo)=0.9 rise=1 td=$&t_lo_f
let lvl_duty_400 = (t_lo_f - t_lo_r)/(t_lo_r2 - t_lo_r)
meas tran t_fb_1 when v(fb)=0.9 rise=1
meas tran t_fb_2 when v(fb)=0.9 rise=2
meas tran t_fb_3 when v(fb)=0.9 rise=3
meas tran t_fb_4 when v(fb)=0.9 rise=4
let startup_400_1 = (t_fb_2 - t_fb_1)/per
let startup_400_2 = (t_fb_3 - t_fb_2)/per
let startup_400_3 = (t_fb_4 - t_fb_3)/per
print t_fb_1 startup_400_1 startup_400_2 startup_400_3
meas tran i_lvl avg i(vdd_lvl) from=60n to=120n
meas tran i_buf avg i(vdd_buf) from=60n to=120n
meas tran i_div2 avg i(vdd_div2) from=60n to=120n
meas tran i_div456 avg i(vdd_div456) from=60n to=120n
let p_lvl_400_uw = -1.8e6*i_lvl
let p_buf_400_uw = -1.8e6*i_buf
let p_div2_400_uw = -1.8e6*i_div2
let p_div456_400_uw = -1.8e6*i_div456
print lvl_duty_400
print p_lvl_400_uw p_buf_400_uw p_div2_400_uw p_div456_400_uw

* 800 MHz margin for the divide by 2, divider released from state 000
alterparam ic_an=1.8
alterparam ic_b=0
alterparam ic_cn=1.8
alterparam fin=800e6
reset
tran 25p 60n
let per = 1/800e6
meas tran t_lo_r when v(lo)=0.9 rise=1 td=40n
meas tran t_lo_f when v(lo)=0.9 fall=1 td=$&t_lo_r
meas tran t_lo_r2 when v(lo)=0.9 rise=1 td=$&t_lo_f
let lvl_duty_800 = (t_lo_f - t_lo_r)/(t_lo_r2 - t_lo_r)
meas tran t_q_1 when v(q)=0.9 rise=1 td=40n
meas tran t_q_2 when v(q)=0.9 rise=6 td=40n
let div2_ratio_800 = (t_q_2 - t_q_1)/(5*per)
meas tran t_fb_1 when v(fb)=0.9 rise=1
meas tran t_fb_2 when v(fb)=0.9 rise=2
meas tran t_fb_3 when v(fb)=0.9 rise=3
meas tran t_fb_4 when v(fb)=0.9 rise=4
let startup_800_1 = (t_fb_2 - t_fb_1)/per
let startup_800_2 = (t_fb_3 - t_fb_2)/per
let startup_800_3 = (t_fb_4 - t_fb_3)/per
print t_fb_1 startup_800_1 startup_800_2 startup_800_3
print lvl_duty_800 div2_ratio_800
.endc

.end
