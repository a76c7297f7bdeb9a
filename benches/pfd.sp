SAFIQ phase-frequency detector through zero phase error, with the pump and filter as its load

vdd vdd 0 {vdd}

* logic levels through kit inverters: en high, icp code 00, preset, psel and plow low
vhigh_in high_in 0 0
vlow_in low_in 0 {vdd}
xdrive_en high_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xdrive_icp0 low_in 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
xdrive_icp1 low_in 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xdrive_preset low_in 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1
xdrive_psel low_in 0 0 vdd vdd psel sky130_fd_sc_hd__inv_1
xdrive_plow low_in 0 0 vdd vdd plow sky130_fd_sc_hd__inv_1

* 50 MHz reference and feedback through 1 k and a kit inverter each, rising edges at 5 ns + k 20 ns
* fb is moved against ref cycle by cycle, two cycles at each phase error after one at zero:
* -100, -20, -5, 0, +5, +20 and +100 ps, positive when fb is late. The second cycle of each is read.
vref_source ref_source 0 pulse({vdd} 0 4950p 100p 100p 9900p 20n)
vfb_source fb_source 0 pwl(0 {vdd} 4950p {vdd} 5050p 0 14950p 0 15050p {vdd}
+ 24850p {vdd} 24950p 0 34850p 0 34950p {vdd} 44850p {vdd} 44950p 0 54850p 0 54950p {vdd}
+ 64930p {vdd} 65030p 0 74930p 0 75030p {vdd} 84930p {vdd} 85030p 0 94930p 0 95030p {vdd}
+ 104945p {vdd} 105045p 0 114945p 0 115045p {vdd} 124945p {vdd} 125045p 0 134945p 0 135045p {vdd}
+ 144950p {vdd} 145050p 0 154950p 0 155050p {vdd} 164950p {vdd} 165050p 0 174950p 0 175050p {vdd}
+ 184955p {vdd} 185055p 0 194955p 0 195055p {vdd} 204955p {vdd} 205055p 0 214955p 0 215055p {vdd}
+ 224970p {vdd} 225070p 0 234970p 0 235070p {vdd} 244970p {vdd} 245070p 0 254970p 0 255070p {vdd}
+ 265050p {vdd} 265150p 0 275050p 0 275150p {vdd} 285050p {vdd} 285150p 0 295050p 0 295150p {vdd})
rref_source ref_source ref_in 1k
rfb_source fb_source fb_in 1k
xdrive_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xdrive_fb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* detector, pump and bias
xbias vdd 0 en icp0 icp1 icp idac safiq_bias
xdac_ref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd vdd 0 ref fb up upb dn dnb safiq_pfd
xcp vdd 0 en icp up upb dn dnb pump_out safiq_cp

* filter and regulator hold vctrl at 0.78 vdd, the pump's charge is read in vsense
vsense pump_out vctrl 0
xlpf vdd 0 vctrl preset psel plow safiq_lpf
xldo vdd 0 vctrl vosc safiq_ldo
iload vosc 0 2.5m
.ic v(vctrl)={0.78*vdd} v(xlpf.vc1)={0.78*vdd} v(xldo.vgate)={0.78*vdd}

* detector starts in its idle state
.ic v(xpfd.r1)=0 v(xpfd.r2)={vdd} v(xpfd.r3)=0 v(xpfd.u)={vdd}
.ic v(xpfd.f1)=0 v(xpfd.f2)={vdd} v(xpfd.f3)=0 v(xpfd.d)={vdd} v(xpfd.x)={vdd} v(xpfd.rd)={vdd}

* Charge accuracy needs the tighter tolerance: at the default reltol the pulse widths moved by
* 10 ps from cycle to cycle.
.option method=trap reltol=1e-4 abstol=1e-13 noinit

.control
set num_threads=1
tran 5p 302n 0 100p

* charge into vctrl in the second cycle at each phase error
meas tran charge_m100 integ i(vsense) from=41n to=61n
meas tran charge_m20 integ i(vsense) from=81n to=101n
meas tran charge_m5 integ i(vsense) from=121n to=141n
meas tran charge_0 integ i(vsense) from=161n to=181n
meas tran charge_p5 integ i(vsense) from=201n to=221n
meas tran charge_p20 integ i(vsense) from=241n to=261n
meas tran charge_p100 integ i(vsense) from=281n to=301n
let charge_m100_fc = 1e15*charge_m100
let charge_m20_fc = 1e15*charge_m20
let charge_m5_fc = 1e15*charge_m5
let charge_0_fc = 1e15*charge_0
let charge_p5_fc = 1e15*charge_p5
let charge_p20_fc = 1e15*charge_p20
let charge_p100_fc = 1e15*charge_p100
print charge_m100_fc charge_m20_fc charge_m5_fc charge_0_fc charge_p5_fc charge_p20_fc charge_p100_fc

* 1 when the charge rises at every step from -100 to +100 ps and changes sign on the way
* vosc carries an ideal 2.5 mA sink here, not the rings.
let rises = (charge_m20 gt charge_m100) * (charge_m5 gt charge_m20) * (charge_0 gt charge_m5)
let rises = rises * (charge_p5 gt charge_0) * (charge_p20 gt charge_p5) * (charge_p100 gt charge_p20)
let pfd_through_zero = rises * (charge_m100 lt 0) * (charge_p100 gt 0)
echo "pfd_through_zero = $&pfd_through_zero"

* phase error at the detector's inputs in each read cycle, fb late is positive
let half = v(vdd)[0]/2
meas tran ref_m100 when v(ref)=$&half rise=1 td=41n
meas tran fb_m100 when v(fb)=$&half rise=1 td=41n
meas tran ref_m20 when v(ref)=$&half rise=1 td=81n
meas tran fb_m20 when v(fb)=$&half rise=1 td=81n
meas tran ref_m5 when v(ref)=$&half rise=1 td=121n
meas tran fb_m5 when v(fb)=$&half rise=1 td=121n
meas tran ref_0 when v(ref)=$&half rise=1 td=161n
meas tran fb_0 when v(fb)=$&half rise=1 td=161n
meas tran ref_p5 when v(ref)=$&half rise=1 td=201n
meas tran fb_p5 when v(fb)=$&half rise=1 td=201n
meas tran ref_p20 when v(ref)=$&half rise=1 td=241n
meas tran fb_p20 when v(fb)=$&half rise=1 td=241n
meas tran ref_p100 when v(ref)=$&half rise=1 td=281n
meas tran fb_p100 when v(fb)=$&half rise=1 td=281n
let phase_m100_ps = 1e12*(fb_m100 - ref_m100)
let phase_m20_ps = 1e12*(fb_m20 - ref_m20)
let phase_m5_ps = 1e12*(fb_m5 - ref_m5)
let phase_0_ps = 1e12*(fb_0 - ref_0)
let phase_p5_ps = 1e12*(fb_p5 - ref_p5)
let phase_p20_ps = 1e12*(fb_p20 - ref_p20)
let phase_p100_ps = 1e12*(fb_p100 - ref_p100)
print phase_m100_ps phase_m20_ps phase_m5_ps phase_0_ps phase_p5_ps phase_p20_ps phase_p100_ps

* gain is charge per cycle over phase error, that is the pump current the loop sees
let gain = 1e12*(charge_p20 - charge_m20)/(phase_p20_ps - phase_m20_ps)
let pfd_gain_ua = 1e6*gain
let pfd_gain_100_ua = 1e18*(charge_p100 - charge_m100)/(phase_p100_ps - phase_m100_ps)
* A dead zone of width w around zero takes w out of the span between the -5 and +5 ps cycles.
let dead_zone_ps = (phase_p5_ps - phase_m5_ps) - 1e12*(charge_p5 - charge_m5)/gain
if dead_zone_ps < 0
  let dead_zone_ps = 0
end
let pfd_offset_ps = 1e12*charge_0/gain - phase_0_ps
* local gains on either side of zero, both near pfd_gain_ua when there is no dead zone
let gain_below_zero_ua = 1e18*(charge_0 - charge_m5)/(phase_0_ps - phase_m5_ps)
let gain_above_zero_ua = 1e18*(charge_p5 - charge_0)/(phase_p5_ps - phase_0_ps)
print pfd_gain_ua pfd_gain_100_ua dead_zone_ps pfd_offset_ps gain_below_zero_ua gain_above_zero_ua

* minimum up and down pulses at zero phase error, at the detector's core (u and d, active low)
* vosc carries an ideal 2.5 mA sink here, not the rings.
meas tran u_fall when v(xpfd.u)=$&half fall=1 td=161n
meas tran u_rise when v(xpfd.u)=$&half rise=1 td=161n
meas tran d_fall when v(xpfd.d)=$&half fall=1 td=161n
meas tran d_rise when v(xpfd.d)=$&half rise=1 td=161n
let core_up_ps = 1e12*(u_rise - u_fall)
let core_down_ps = 1e12*(d_rise - d_fall)
let pfd_reset_ps = core_up_ps
if core_down_ps < pfd_reset_ps
  let pfd_reset_ps = core_down_ps
end
print core_up_ps core_down_ps pfd_reset_ps

* the same pulses at the vctrl-side switch gates, which the drivers stretch for the overlap
meas tran upb_fall when v(upb)=$&half fall=1 td=161n
meas tran upb_rise when v(upb)=$&half rise=1 td=161n
meas tran dn_rise when v(dn)=$&half rise=1 td=161n
meas tran dn_fall when v(dn)=$&half fall=1 td=161n
let gate_up_ps = 1e12*(upb_rise - upb_fall)
let gate_down_ps = 1e12*(dn_fall - dn_rise)
let gate_skew_ps = 1e12*(dn_rise - upb_fall)
print gate_up_ps gate_down_ps gate_skew_ps

rusage time
.endc
.end
