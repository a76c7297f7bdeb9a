SAFIQ loop filter and regulator, tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/safiq_lpf.spice
.include ../spice/safiq_ldo.spice

.param supply=1.8
.temp 27
.option method=trap

vdd vdd 0 dc {supply} ac 0
vss vss 0 0

* preset and psel drivers
* The preset pulse is low for 1 us and goes through a kit inverter, so preset is high for 1 us.
vpre_src pre_src 0 pulse({supply} 0 50n 100p 100p 1u 10u)
rpre pre_src pre_in 1k
xpre_p preset pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_n preset pre_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpsel psel 0 0

* hold vctrl for the operating point, inject the pump current
* 100 MOhm rather than 1 GOhm because the switch junctions leak about 140 pA at 125 C.
vhold hold 0 1.35
rhold hold vctrl 100meg
iinj 0 vctrl dc 0 ac 1

vdd_lpf vdd vdd_lpf 0
xlpf vdd_lpf vss vctrl preset psel safiq_lpf
xldo vdd vss vctrl vosc safiq_ldo

* ring load
* The resistor replaces the current source in the preset run, where vosc starts at 0.
iload vosc 0 2.5m
rload vosc 0 1e12

* Start the preset run with both filter nodes and the gate empty.
.ic v(vctrl)=0 v(xlpf.vc1)=0 v(xldo.vgate)=0

.control
set num_threads=1
set width=200

* transimpedance from the pump, preset open
op
echo "op: vctrl $&v(vctrl)  vosc $&v(vosc)  vgate $&v(xldo.vgate)  filter supply current $&i(vdd_lpf)"
ac dec 20 10k 100meg
let zc = v(vctrl)
let zo = v(vosc)
print frequency db(zc) cph(zc)*180/pi db(zo) cph(zo)*180/pi
* Re(Z) is flat below the pole and halves at it, and tauz = Re0 Ctot + taup.
meas ac zlow find vm(vctrl) at=10k
meas ac relow find vr(vctrl) at=10k
let ctot = 1/(2*pi*10k*zlow)
let rehalf = relow/2
meas ac fpole when vr(vctrl)=rehalf
let taup = 1/(2*pi*fpole)
let tauz = relow*ctot + taup
let fzero = 1/(2*pi*tauz)
let c2eff = ctot*taup/tauz
let c1eff = ctot - c2eff
let r1eff = tauz/c1eff
echo "ctot $&ctot  c1eff $&c1eff  c2eff $&c2eff  r1eff $&r1eff"
let cratio = c1eff/c2eff
echo "zero $&fzero Hz  effective pole $&fpole Hz  c1/c2 $&cratio"
meas ac zc_db find vdb(vctrl) at=1.5meg
meas ac zc_ph find vp(vctrl) at=1.5meg
meas ac zo_db find vdb(vosc) at=1.5meg
meas ac zo_ph find vp(vosc) at=1.5meg
let zc_deg = zc_ph*180/pi
let zo_deg = zo_ph*180/pi
echo "at 1.5 MHz: vctrl/I $&zc_db dB $&zc_deg deg  vosc/I $&zo_db dB $&zo_deg deg"

* supply rejection, pump off
alter iinj acmag=0
alter vdd acmag=1
ac dec 50 1meg 60meg
meas ac psrr_1m find vdb(vosc) at=1meg
meas ac psrr_10m find vdb(vosc) at=10meg
meas ac psrr_50m find vdb(vosc) at=50meg
meas ac gate_10m find vdb(xldo.vgate) at=10meg
meas ac ctrl_10m find vdb(vctrl) at=10meg

* dc drop at 3 mA, middle and top of the window
alter iload dc=3m
op
let drop = v(vctrl)-v(vosc)
set drop_mid = $&drop
let vtop = v(vdd)-0.2
set vtop = $&vtop
alter vhold dc=$vtop
op
let drop = v(vctrl)-v(vosc)
echo "drop at 3 mA: vctrl 1.35 V $drop_mid  vctrl $vtop V $&drop"
alter vhold dc=1.35
alter iload dc=2.5m

* preset from vctrl = 0, psel = 0, then release
alter iload dc=0
alter rload = 520
alter rhold = 1e15
tran 1n 2u 0 1n
meas tran vtap_end find v(xlpf.vtap) at=1.04u
let tol = vtap_end*0.99
meas tran t_c1 when v(xlpf.vc1)=tol cross=1
meas tran t_ctrl when v(vctrl)=tol cross=1
meas tran t_on when v(preset)=0.9 rise=1
let settle_c1 = t_c1 - t_on
let settle_ctrl = t_ctrl - t_on
meas tran vctrl_end find v(vctrl) at=1.04u
meas tran vc1_end find v(xlpf.vc1) at=1.04u
meas tran t_off when v(preset)=0.9 fall=1
meas tran vctrl_pk max v(vctrl) from=1.05u to=1.3u
meas tran vctrl_late find v(vctrl) at=2u
meas tran vc1_late find v(xlpf.vc1) at=2u
meas tran idiv_on find i(vdd_lpf) at=1u
* The point value of a supply current rings under trap, so the off current is averaged.
meas tran idiv_off avg i(vdd_lpf) from=1.5u to=2u
meas tran vsup find v(vdd) at=1u
let ratio_lo = vtap_end/vsup
let step_pk = vctrl_pk - vctrl_end
let step_late = vctrl_late - vctrl_end
echo "preset psel=0: tap $&vtap_end ($&ratio_lo of vdd)  1% settle vc1 $&settle_c1 s  vctrl $&settle_ctrl s"
echo "release step on vctrl: peak $&step_pk V  at 2 us $&step_late V"
echo "divider current: preset on $&idiv_on A  off $&idiv_off A"

* same with psel = 1
alter vpsel dc=1.8
tran 1n 2u 0 1n
meas tran vtap_hi find v(xlpf.vtap) at=1.04u
meas tran vsup find v(vdd) at=1u
let tol = vtap_hi*0.99
meas tran t_c1 when v(xlpf.vc1)=tol cross=1
meas tran t_on when v(preset)=0.9 rise=1
let settle_c1 = t_c1 - t_on
let ratio_hi = vtap_hi/vsup
echo "preset psel=1: tap $&vtap_hi ($&ratio_hi of vdd)  1% settle vc1 $&settle_c1 s"
.endc
.end
