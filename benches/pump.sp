SAFIQ charge pump: currents, mismatch and offset at the window ends and middle, every icp code

vdd vdd 0 {vdd}

* 50 MHz reference and feedback through 1 k and a kit inverter each, rising edges at 5 ns + k 20 ns
* fb is on time for two cycles, then 100 ps late for two, then 100 ps early for two. The second
* cycle of each is read, the first lets the dump amplifier settle after the change.
vref_source ref_source 0 pulse({vdd} 0 4950p 100p 100p 9900p 20n)
vfb_source fb_source 0 pwl(0 {vdd} 4950p {vdd} 5050p 0 14950p 0 15050p {vdd} 24950p {vdd} 25050p 0 34950p 0
+ 35050p {vdd} 45050p {vdd} 45150p 0 55050p 0 55150p {vdd} 65050p {vdd} 65150p 0 75050p 0
+ 75150p {vdd} 84850p {vdd} 84950p 0 94850p 0 94950p {vdd} 104850p {vdd} 104950p 0 114850p 0
+ 114950p {vdd})
rref_source ref_source ref_in 1k
rfb_source fb_source fb_in 1k
xdrive_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xdrive_fb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* logic levels through kit inverters: en high, preset low, icp code set per run
* cp_en is high except in the release runs, where it rises at 115 ns.
vhigh_in high_in 0 0
vrelease_in release_in 0 0
bcp_en_in cp_en_in 0 v = v(release_in)*v(vdd)*(1 - min(max((time - 115n)/100p, 0), 1))
vlow_in low_in 0 {vdd}
vicp0_in icp0_in 0 {vdd}
vicp1_in icp1_in 0 {vdd}
xdrive_en high_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xdrive_cp_en cp_en_in 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1
xdrive_preset low_in 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1
xdrive_icp0 icp0_in 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
xdrive_icp1 icp1_in 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1

* bias, detector and pump, the bias current into the pump is read in vicp
xbias vdd 0 en icp0 icp1 icp_bias idac safiq_bias
xdac_ref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp icp icp_bias 0
xpfd vdd 0 ref fb up upb dn dnb safiq_pfd
xcp vdd 0 cp_en icp up upb dn dnb pump_out safiq_cp

* filter and regulator, the pump's charge is read in vsense
* The 100 MOhm hold only sets vctrl for the operating point of each run.
vsense pump_out vctrl 0
xlpf vdd 0 vctrl preset preset preset safiq_lpf
xldo vdd 0 vctrl vosc safiq_ldo
iload vosc 0 2.5m
vhold hold 0 0.3
rhold hold vctrl 100meg

* detector starts in its idle state
.ic v(xpfd.r1)=0 v(xpfd.r2)={vdd} v(xpfd.r3)=0 v(xpfd.u)={vdd}
.ic v(xpfd.f1)=0 v(xpfd.f2)={vdd} v(xpfd.f3)=0 v(xpfd.d)={vdd}

* Charge accuracy needs the tighter tolerance. At the default reltol the pulse widths moved by
* 10 ps from cycle to cycle, and at 1e-4 the mismatch still read up to 6 % off its value at 1e-5
* and 1e-6, which agree within 0.1 %.
.option method=trap reltol=1e-5 abstol=1e-13 noinit

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let window_mid = ($supply - 0.2 + 0.3)/2
let window_top = $supply - 0.2
set point_low = 0.3
set point_mid = $&window_mid
set point_high = $&window_top
set offset_ps_worst = 0
set mismatch_pct_worst = 0

* One run per point and code, since paths in parallel multiply the time points.
foreach index 0 1 2
  if $index = 0
    set point = low
    alter vhold dc=$point_low
  end
  if $index = 1
    set point = mid
    alter vhold dc=$point_mid
  end
  if $index = 2
    set point = high
    alter vhold dc=$point_high
  end
  foreach code 0 1 2 3
    if $code = 0
      alter vicp0_in dc=$supply
      alter vicp1_in dc=$supply
    end
    if $code = 1
      alter vicp0_in dc=0
      alter vicp1_in dc=$supply
    end
    if $code = 2
      alter vicp0_in dc=$supply
      alter vicp1_in dc=0
    end
    if $code = 3
      alter vicp0_in dc=0
      alter vicp1_in dc=0
    end
    tran 5p 122n 0 100p
    meas tran q_zero integ i(vsense) from=21n to=41n
    meas tran q_late integ i(vsense) from=61n to=81n
    meas tran q_early integ i(vsense) from=101n to=121n
    let icp_ua = 4e6*i(vicp)[0]
    let iup_ua = 1e6*(q_late - q_zero)/100p
    let idn_ua = 1e6*(q_zero - q_early)/100p
    let mismatch_pct = 200*(iup_ua - idn_ua)/(iup_ua + idn_ua)
    let offset_fc = 1e15*q_zero
    let offset_ps = 2000*offset_fc/(iup_ua + idn_ua)
    echo "icp_ua_$point{}_c$code = $&icp_ua"
    echo "iup_ua_$point{}_c$code = $&iup_ua"
    echo "idn_ua_$point{}_c$code = $&idn_ua"
    echo "mismatch_pct_$point{}_c$code = $&mismatch_pct"
    echo "offset_fc_$point{}_c$code = $&offset_fc"
    echo "offset_ps_$point{}_c$code = $&offset_ps"
    let worst = abs(offset_ps)
    if worst > $offset_ps_worst
      set offset_ps_worst = $&worst
    end
    let worst = abs(mismatch_pct)
    if worst > $mismatch_pct_worst
      set mismatch_pct_worst = $&worst
    end
  end
end

* vosc carries an ideal 2.5 mA sink here, not the rings.
echo "offset_ps_worst = $offset_ps_worst"
echo "mismatch_pct_worst = $mismatch_pct_worst"

* Release: cp_en is held low over five detector cycles at zero, early and late phase and rises
* at 115 ns, between edges. The step is vctrl 4.5 ns after the release against 0.5 ns before, at
* the last code of the runs above.
alter vrelease_in dc=1
set release_step_mv_worst = 0
foreach index 0 1 2
  if $index = 0
    set point = low
    alter vhold dc=$point_low
  end
  if $index = 1
    set point = mid
    alter vhold dc=$point_mid
  end
  if $index = 2
    set point = high
    alter vhold dc=$point_high
  end
  tran 5p 120n 0 100p
  meas tran vctrl_held find v(vctrl) at=114.5n
  meas tran vctrl_released find v(vctrl) at=119.5n
  let release_step_mv = 1000*(vctrl_released - vctrl_held)
  echo "release_step_mv_$point = $&release_step_mv"
  let worst = abs(release_step_mv)
  if worst > $release_step_mv_worst
    set release_step_mv_worst = $&worst
  end
end
echo "release_step_mv = $release_step_mv_worst"

rusage time
.endc
.end
