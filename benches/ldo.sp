SAFIQ loop filter and ring regulator with the pump on vctrl

vdd vdd 0 dc {vdd} ac 0

* logic levels through kit inverters: en high, icp code 00, psel and plow low, preset pulsed
vhigh_in high_in 0 0
vlow_in low_in 0 {vdd}
vpsel_in psel_in 0 {vdd}
vplow_in plow_in 0 {vdd}
vpreset_in preset_in 0 pulse({vdd} 0 50n 100p 100p 1u 10u)
xdrive_en high_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xdrive_icp0 low_in 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
xdrive_icp1 low_in 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xdrive_psel psel_in 0 0 vdd vdd psel sky130_fd_sc_hd__inv_1
xdrive_plow plow_in 0 0 vdd vdd plow sky130_fd_sc_hd__inv_1
rpreset_in preset_in preset_r 1k
xdrive_preset preset_r 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

* idle detector and pump on vctrl, ref and fb held low
vclock_low clock_low 0 0
xbias vdd 0 en icp0 icp1 icp idac safiq_bias
xdac_ref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd vdd 0 clock_low clock_low up upb dn dnb safiq_pfd
xcp vdd 0 en icp up upb dn dnb vctrl safiq_cp

* filter and regulator
* The 100 MOhm hold only fixes the operating point, 1000 times the filter's impedance at 10 kHz.
xlpf vdd 0 vctrl preset psel plow safiq_lpf
xldo vdd 0 vctrl vosc safiq_ldo
vhold hold 0 {0.78*vdd}
rhold hold vctrl 100meg

* test current into vctrl for the filter's transimpedance
iinj 0 vctrl dc 0 ac 0

* ring load
* A current source is the worst case for rejection, since real rings add conductance. The preset
* runs start from vosc = 0 and use a resistor instead.
iload vosc 0 2.5m
rload vosc 0 1e12

* preset runs start with both filter nodes, the regulator gate and vosc empty
.ic v(vctrl)=0 v(xlpf.vc1)=0 v(xldo.vgate)=0 v(vosc)=0

.option noinit

.control
set num_threads=1

* loop filter and regulator ac from the pump's side, vctrl at 0.78 vdd
op
let supply = v(vdd)
set vdd_now = $&supply
alter iinj acmag=1
ac dec 40 10k 200meg
meas ac filter_z_10khz find vm(vctrl) at=10k
meas ac filter_re_10khz find vr(vctrl) at=10k
* Re(Z) of R1 C1 in parallel with C2 is flat below the pole and halves at it, and the zero's time
* constant is Re(Z) at low frequency times the total capacitance plus the pole's.
let c_total = 1/(2*pi*10k*filter_z_10khz)
let re_half = filter_re_10khz/2
meas ac filter_pole_hz when vr(vctrl)=$&re_half
let tau_pole = 1/(2*pi*filter_pole_hz)
let tau_zero = filter_re_10khz*c_total + tau_pole
let zero_khz = 1e-3/(2*pi*tau_zero)
let pole_mhz = filter_pole_hz/1e6
let c2 = c_total*tau_pole/tau_zero
let c1_over_c2 = (c_total - c2)/c2
print zero_khz pole_mhz c1_over_c2

* regulator pole, vosc against vctrl in the same run
let follow = vm(vosc)/vm(vctrl)
meas ac follow_10khz find follow at=10k
let follow_3db = follow_10khz/sqrt(2)
meas ac ldo_pole_hz when follow=$&follow_3db
let ldo_pole_mhz = ldo_pole_hz/1e6
print ldo_pole_mhz

* supply rejection, pump idle
* vosc carries an ideal sink here, not the rings.
alter iinj acmag=0
alter vdd acmag=1
ac dec 40 100k 100meg
meas ac rejection_1mhz_db find vdb(vosc) at=1meg
meas ac rejection_10mhz_db find vdb(vosc) at=10meg
let attenuation = -rejection_10mhz_db
set attenuation_mid = $&attenuation

* regulator gain at dc, 10 mV either side of 0.78 vdd
let vctrl_low = 0.78*$vdd_now - 0.01
let vctrl_high = 0.78*$vdd_now + 0.01
let vctrl_top = $vdd_now - 0.2
set vctrl_high = $&vctrl_high
set vctrl_top = $&vctrl_top
alter vhold dc=$&vctrl_low
op
let vosc_low = v(vosc)
let vctrl_low = v(vctrl)
set vosc_low = $&vosc_low
set vctrl_low = $&vctrl_low
alter vhold dc=$vctrl_high
op
let ldo_gain = (v(vosc) - $vosc_low)/(v(vctrl) - $vctrl_low)
print ldo_gain

* drop and rejection at the window top with 3 mA of ring current, where gds is largest
alter vhold dc=$vctrl_top
alter iload dc=3m
op
let drop_v = v(vctrl) - v(vosc)
print drop_v
ac dec 40 1meg 100meg
meas ac rejection_top_10mhz_db find vdb(vosc) at=10meg
alter vdd acmag=0

* attenuation at 10 MHz, worst of the middle and the top
let attenuation_10mhz_db = -rejection_top_10mhz_db
if $attenuation_mid < attenuation_10mhz_db
  let attenuation_10mhz_db = $attenuation_mid
end
echo "attenuation_10mhz_db = $&attenuation_10mhz_db"

* preset, one run per tap, 1 % settling of the C1 node
alter iload dc=0
alter rload = 520
alter rhold = 1e15
let half = $vdd_now/2
set half = $&half

alter vpsel_in dc=$vdd_now
alter vplow_in dc=$vdd_now
tran 1n 1.1u 0 1n
meas tran tap_mid_v find v(xlpf.vtap) at=1.04u
meas tran mid_on when v(preset)=$half rise=1
let within = 0.99*tap_mid_v
meas tran mid_reached when v(xlpf.vc1)=$&within cross=1
let preset_mid_ns = 1e9*(mid_reached - mid_on)
let tap_mid_frac = tap_mid_v/$vdd_now
set preset_mid_ns = $&preset_mid_ns
print tap_mid_frac preset_mid_ns

alter vpsel_in dc=0
tran 1n 1.1u 0 1n
meas tran tap_high_v find v(xlpf.vtap) at=1.04u
meas tran high_on when v(preset)=$half rise=1
let within = 0.99*tap_high_v
meas tran high_reached when v(xlpf.vc1)=$&within cross=1
let preset_high_ns = 1e9*(high_reached - high_on)
let tap_high_frac = tap_high_v/$vdd_now
set preset_high_ns = $&preset_high_ns
print tap_high_frac preset_high_ns

alter vpsel_in dc=$vdd_now
alter vplow_in dc=0
tran 1n 1.1u 0 1n
meas tran tap_low_v find v(xlpf.vtap) at=1.04u
meas tran low_on when v(preset)=$half rise=1
let within = 0.99*tap_low_v
meas tran low_reached when v(xlpf.vc1)=$&within cross=1
let preset_low_ns = 1e9*(low_reached - low_on)
let tap_low_frac = tap_low_v/$vdd_now
set preset_low_ns = $&preset_low_ns
print tap_low_frac preset_low_ns

let preset_settle_ns = $preset_mid_ns
if $preset_high_ns > preset_settle_ns
  let preset_settle_ns = $preset_high_ns
end
if $preset_low_ns > preset_settle_ns
  let preset_settle_ns = $preset_low_ns
end
print preset_settle_ns

rusage time
.endc
.end
