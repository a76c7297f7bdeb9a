SAFIQ bias, PFD and charge pump at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/safiq_bias.spice
.include ../spice/safiq_pfd.spice
.include ../spice/safiq_cp.spice
.option method=trap reltol=1e-4 abstol=1e-13
.temp 27

vdd vdd 0 1.8
ven en 0 1.8
vb0 b0 0 0
vb1 b1 0 1.8

* 50 MHz clocks with 100 ps edges
* The kit inverters in each path invert, so the PFD sees rising edges at 12 ns + n 20 ns.
vref refs 0 pulse(0 1.8 2n 100p 100p 9.9n 20n)
vfb0 fbs0 0 pulse(0 1.8 2n 100p 100p 9.9n 20n)
vfbp1 fbsp1 0 pulse(0 1.8 2.1n 100p 100p 9.9n 20n)
vfbm1 fbsm1 0 pulse(0 1.8 1.9n 100p 100p 9.9n 20n)
vfbp2 fbsp2 0 pulse(0 1.8 2.2n 100p 100p 9.9n 20n)
vfbm2 fbsm2 0 pulse(0 1.8 1.8n 100p 100p 9.9n 20n)

.subckt kit_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kit_inv

* one pump path into the 170 pF loop capacitor, current read by vsense
.subckt path vdd en b0 b1 refs fbs vctrl up upb dn dnb
rref refs refr 1k
rfb fbs fbr 1k
xiref refr ref vdd 0 kit_inv
xifb fbr fb vdd 0 kit_inv
xbias vdd 0 en b0 b1 icp idac safiq_bias
xpfd vdd 0 ref fb up upb dn dnb safiq_pfd
xcp vdd 0 en icp up upb dn dnb out safiq_cp
vsense out vctrl 0
c1 vctrl 0 170p
.ends path

* static phase offset near 1.2 V and 1.45 V, fb at 0 and +/-100 ps
xa0 vdd en b0 b1 refs fbs0 va0 upa0 upba0 dna0 dnba0 path
xap vdd en b0 b1 refs fbsp1 vap upap upbap dnap dnbap path
xam vdd en b0 b1 refs fbsm1 vam upam upbam dnam dnbam path
xb0 vdd en b0 b1 refs fbs0 vb0n upb0 upbb0 dnb0 dnbb0 path
xbp vdd en b0 b1 refs fbsp1 vbp upbp upbbp dnbp dnbbp path
xbm vdd en b0 b1 refs fbsm1 vbm upbm upbbm dnbm dnbbm path

* up/down match at the window ends, fb at 0 and +/-200 ps
xl0 vdd en b0 b1 refs fbs0 vl0 upl0 upbl0 dnl0 dnbl0 path
xlp vdd en b0 b1 refs fbsp2 vlp uplp upblp dnlp dnblp path
xlm vdd en b0 b1 refs fbsm2 vlm uplm upblm dnlm dnblm path
xh0 vdd en b0 b1 refs fbs0 vh0 uph0 upbh0 dnh0 dnbh0 path
xhp vdd en b0 b1 refs fbsp2 vhp uphp upbhp dnhp dnbhp path
xhm vdd en b0 b1 refs fbsm2 vhm uphm upbhm dnhm dnbhm path

.ic v(va0)=1.2 v(vap)=1.2 v(vam)=1.2 v(vb0n)=1.45 v(vbp)=1.45 v(vbm)=1.45
.ic v(vl0)=0.3 v(vlp)=0.3 v(vlm)=0.3 v(vh0)=1.6 v(vhp)=1.6 v(vhm)=1.6

* bias outputs held at the pump and DAC input levels, icp code stepped 10, 00, 01, 11
vc0 c0 0 pwl(0 0 100n 0 100.1n 0 130n 0 130.1n 1.8 160n 1.8 160.1n 1.8)
vc1 c1 0 pwl(0 1.8 100n 1.8 100.1n 0 130n 0 130.1n 0 160n 0 160.1n 1.8)
xbc vdd 0 en c0 c1 icps idacs safiq_bias
vicps icps 0 1.2
vidacs idacs 0 0.6

.control
set num_threads=1

* The run starts from all nodes at zero, so it also covers the bias start-up.
* The dynamic PFD nodes have no dc solution and would make an operating point slow to find.
tran 5p 220n uic
let icpt=-4*i(vicps)
meas tran icp10 find icpt at=99n
let idact=-i(vidacs)
meas tran idac find idact at=99n
meas tran icp00 find icpt at=129n
meas tran icp01 find icpt at=159n
meas tran icp11 find icpt at=199n
let icp_lo=0.95*icp10
meas tran t_start when icpt=icp_lo cross=last from=1n to=99n
meas tran icp_peak max icpt from=1n to=99n
let peak_ratio=icp_peak/icp10
print icp00 icp01 icp10 icp11 idac t_start peak_ratio

* the first 160 ns start the bias and settle the dump loop, the last three cycles are read
meas tran q_xa0 integ i(v.xa0.vsense) from=160n to=220n
meas tran q_xap integ i(v.xap.vsense) from=160n to=220n
meas tran q_xam integ i(v.xam.vsense) from=160n to=220n
meas tran q_xb0 integ i(v.xb0.vsense) from=160n to=220n
meas tran q_xbp integ i(v.xbp.vsense) from=160n to=220n
meas tran q_xbm integ i(v.xbm.vsense) from=160n to=220n
meas tran q_xl0 integ i(v.xl0.vsense) from=160n to=220n
meas tran q_xlp integ i(v.xlp.vsense) from=160n to=220n
meas tran q_xlm integ i(v.xlm.vsense) from=160n to=220n
meas tran q_xh0 integ i(v.xh0.vsense) from=160n to=220n
meas tran q_xhp integ i(v.xhp.vsense) from=160n to=220n
meas tran q_xhm integ i(v.xhm.vsense) from=160n to=220n

* charge per cycle, incremental currents and the offset in ps at 64 uA
let qa0=q_xa0/3
let qap=q_xap/3
let qam=q_xam/3
let qb0=q_xb0/3
let qbp=q_xbp/3
let qbm=q_xbm/3
let iup_a=(qap-qa0)/100p
let idn_a=(qa0-qam)/100p
let iup_b=(qbp-qb0)/100p
let idn_b=(qb0-qbm)/100p
let spo_a_ps=1e12*qa0/64u
let spo_b_ps=1e12*qb0/64u
print qa0 qap qam iup_a idn_a spo_a_ps
print qb0 qbp qbm iup_b idn_b spo_b_ps

let iup_l=(q_xlp-q_xl0)/600p
let idn_l=(q_xl0-q_xlm)/600p
let iup_h=(q_xhp-q_xh0)/600p
let idn_h=(q_xh0-q_xhm)/600p
let mis_l=200*(iup_l-idn_l)/(iup_l+idn_l)
let mis_h=200*(iup_h-idn_h)/(iup_h+idn_h)
let mis_a=200*(iup_a-idn_a)/(iup_a+idn_a)
let mis_b=200*(iup_b-idn_b)/(iup_b+idn_b)
print iup_l idn_l mis_l iup_h idn_h mis_h mis_a mis_b

* pulse widths at zero offset near 1.2 V, upb and dn feed vctrl
meas tran upr when v(upa0)=0.9 rise=1 td=200n
meas tran upf when v(upa0)=0.9 fall=1 td=200n
meas tran ubf when v(upba0)=0.9 fall=1 td=200n
meas tran ubr when v(upba0)=0.9 rise=1 td=200n
meas tran dnr when v(dna0)=0.9 rise=1 td=200n
meas tran dnf when v(dna0)=0.9 fall=1 td=200n
meas tran dbf when v(dnba0)=0.9 fall=1 td=200n
meas tran dbr when v(dnba0)=0.9 rise=1 td=200n
let w_up=upf-upr
let w_upb=ubr-ubf
let w_dn=dnf-dnr
let w_dnb=dbr-dbf
print w_up w_upb w_dn w_dnb

meas tran va_end find v(va0) at=220n
meas tran vb_end find v(vb0n) at=220n
meas tran vl_end find v(vl0) at=220n
meas tran vh_end find v(vh0) at=220n
.endc
.end
