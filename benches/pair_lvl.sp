SAFIQ data-lane pair restorer with buffers and corrector: pair error, settling, trim, delay, coarse-step overlap
.param vosc=1.05 per=1.6667n tr=100p t0=1n
.param skew=8 dp_a=0.51 dn_a=0.49 dp_b=0.49 dn_b=0.51
.param t_close=40n
.param n_step={floor(400n/per)} n_overlap={floor(720n/per)} n_drop=12

* supplies, the corrector on its own for its power
vdd vdd 0 {vdd}
vdd_dcc vdd_dcc 0 {vdd}
vvosc vosc 0 {vosc}

* mux output stage on vosc, the restorer's real source
.subckt mux_out in out vosc
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends mux_out

* taps, 0 to 1 with 100 ps edges
* a: before the step, P 51 % and N 49 % with N 8 degrees late
* b: after the step, the duty errors reversed
* c: the tap pair 60 degrees after b, with b's errors
vpa pa 0 pulse(0 1 {t0} {tr} {tr} {dp_a*per-tr} {per})
vpb pb 0 pulse(0 1 {t0} {tr} {tr} {dp_b*per-tr} {per})
vpc pc 0 pulse(0 1 {t0+per/6} {tr} {tr} {dp_b*per-tr} {per})
vna na 0 pulse(0 1 {t0+per/2+skew/360*per} {tr} {tr} {dn_a*per-tr} {per})
vnb nb 0 pulse(0 1 {t0+per/2+skew/360*per} {tr} {tr} {dn_b*per-tr} {per})
vnc nc 0 pulse(0 1 {t0+per/2+per/6+skew/360*per} {tr} {tr} {dn_b*per-tr} {per})

* enables, each switched while its tap is low, as the mux's enable flops do
* The step from a to b is the code change. c is enabled, then b dropped 12 cycles later: the
* overlap of a coarse step.
vepa epa 0 pwl(0 1 {t0+(n_step+0.75)*per} 1 {t0+(n_step+0.75)*per+10p} 0)
vepb epb 0 pwl(0 0 {t0+(n_step+0.75)*per} 0 {t0+(n_step+0.75)*per+10p} 1 {t0+(n_overlap+n_drop+0.75)*per} 1 {t0+(n_overlap+n_drop+0.75)*per+10p} 0)
vepc epc 0 pwl(0 0 {t0+(n_overlap+0.9)*per} 0 {t0+(n_overlap+0.9)*per+10p} 1)
vena ena 0 pwl(0 1 {t0+(n_step+0.25)*per} 1 {t0+(n_step+0.25)*per+10p} 0)
venb enb 0 pwl(0 0 {t0+(n_step+0.25)*per} 0 {t0+(n_step+0.25)*per+10p} 1 {t0+(n_overlap+n_drop+0.25)*per} 1 {t0+(n_overlap+n_drop+0.25)*per+10p} 0)
venc enc 0 pwl(0 0 {t0+(n_overlap+0.4)*per} 0 {t0+(n_overlap+0.4)*per+10p} 1)

* the mux's OR of its enabled taps, inverted for the output stage
bp p_bar 0 v={vosc}*(1-max(max(v(pa)*v(epa), v(pb)*v(epb)), v(pc)*v(epc)))
bn n_bar 0 v={vosc}*(1-max(max(v(na)*v(ena), v(nb)*v(enb)), v(nc)*v(enc)))
xout_p p_bar in_p vosc mux_out
xout_n n_bar in_n vosc mux_out

* loop switch: open until t_close with the restorer's trims both on the reference
vclose close 0 pwl(0 0 {t_close} 0 {t_close+100p} 1)
bopen open 0 v=1-v(close)
s_closed trim_p trim_lvl close 0 loop_switch
s_open trim_lvl trim_n open 0 loop_switch
.model loop_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* restorer, paired buffers, pins and corrector
xlvl vdd 0 in_p in_n trim_lvl trim_n lvl_p lvl_n safiq_pair_lvl
xbuf vdd 0 lvl_p lvl_n dat_p dat_n safiq_buf_pair
cpin_p dat_p 0 25f
cpin_n dat_n 0 25f
xdcc vdd_dcc 0 dat_p dat_n trim_p trim_n safiq_dcc
btrim trim_diff 0 v=v(trim_lvl)-v(trim_n)

* the integrator and its inputs start balanced, as after a long run at any code
.ic v(xdcc.vint)={vdd/2} v(xdcc.zi)={vdd/2} v(xdcc.sp)={vdd/2} v(xdcc.sn)={vdd/2} v(xdcc.sp1)={vdd/2} v(xdcc.sn1)={vdd/2}

.option method=trap
.control
set num_threads=1
let vsup = @vdd[dc]
let half = vsup/2
let open_worst = 0
let closed_worst = 0
let settle_worst = 0
let trim_low = 1
let trim_high = -1
let delay_worst = 0
let delay_best = 1e9
let bad_total = 0

foreach case 1 2 3 4
  if $case = 1
    set name = v105_f600
    alterparam vosc = 1.05
    alterparam per = 1.6667n
    set per_value = 1.6667e-9
  end
  if $case = 2
    set name = v125_f600
    alterparam vosc = 1.25
    alterparam per = 1.6667n
    set per_value = 1.6667e-9
  end
  if $case = 3
    set name = v105_f400
    alterparam vosc = 1.05
    alterparam per = 2.5n
    set per_value = 2.5e-9
  end
  if $case = 4
    set name = v125_f400
    alterparam vosc = 1.25
    alterparam per = 2.5n
    set per_value = 2.5e-9
  end
  reset
  let per = $per_value
  let t_start = 1e-9
  let t_step = t_start + (floor(400e-9/per) + 0.75)*per
  let t_overlap = t_start + (floor(720e-9/per) + 0.9)*per
  let t_stop = t_overlap + 30*per
  set stop = "$&t_stop"
  tran 10p $stop

  * pair error over ten cycles, dat_n's rise after dat_p's, less 180 degrees
  * the windows: open loop, closed before the step, closed after it
  foreach window 1 2 3
    if $window = 1
      let from = 25e-9
    end
    if $window = 2
      let from = t_step - 12*per
    end
    if $window = 3
      let from = t_overlap - 12*per
    end
    meas tran first when v(dat_p)=$&half rise=1 td=$&from
    let start = first
    let error = 0
    foreach n 1 2 3 4 5 6 7 8 9 10
      meas tran n_rise when v(dat_n)=$&half rise=1 td=$&start
      meas tran p_rise when v(dat_p)=$&half rise=1 td=$&n_rise
      let error = error + (360*(n_rise - start)/(p_rise - start) - 180)/10
      let start = p_rise
    end
    let error = floor(error*1e4 + 0.5)/1e4
    if $window = 1
      let open_error = error
      meas tran trim_open avg v(trim_diff) from=$&first to=$&start
    end
    if $window = 2
      let before_error = error
      meas tran trim_before avg v(trim_diff) from=$&first to=$&start
    end
    if $window = 3
      let after_error = error
      meas tran trim_after avg v(trim_diff) from=$&first to=$&start
    end
  end
  echo "open_error_$name{}_deg = $&open_error"
  echo "closed_error_$name{}_deg = $&before_error"
  echo "stepped_error_$name{}_deg = $&after_error"
  let trim_before_mv = 1000*trim_before
  let trim_after_mv = 1000*trim_after
  echo "trim_before_$name{}_mv = $&trim_before_mv"
  echo "trim_after_$name{}_mv = $&trim_after_mv"
  if abs(open_error) gt abs(open_worst)
    let open_worst = open_error
  end
  if abs(before_error) gt abs(closed_worst)
    let closed_worst = before_error
  end
  if abs(after_error) gt abs(closed_worst)
    let closed_worst = after_error
  end
  if trim_before lt trim_low
    let trim_low = trim_before
  end
  if trim_after lt trim_low
    let trim_low = trim_after
  end
  if trim_before gt trim_high
    let trim_high = trim_before
  end
  if trim_after gt trim_high
    let trim_high = trim_after
  end

  * settling after the step, one cycle every 10 ns, the last cycle more than 0.2 degree off
  * the settled error ends the count
  let last_bad = t_step
  let from = t_step
  while from lt t_overlap - 14*per
    meas tran p_a when v(dat_p)=$&half rise=1 td=$&from
    meas tran n_a when v(dat_n)=$&half rise=1 td=$&p_a
    meas tran p_b when v(dat_p)=$&half rise=1 td=$&n_a
    let cycle = 360*(n_a - p_a)/(p_b - p_a) - 180
    if abs(cycle - after_error) gt 0.2
      let last_bad = p_b
    end
    let from = from + 10e-9
  end
  let settle = 1e9*(last_bad - t_step)
  echo "settle_$name{}_ns = $&settle"
  if settle gt settle_worst
    let settle_worst = settle
  end

  * delay from the input crossing to the restorer's outputs and to the pins, both edges
  let from = t_overlap - 6*per
  meas tran cross_up when v(in_p)=v(in_n) rise=1 td=$&from
  meas tran lvl_up when v(lvl_p)=$&half rise=1 td=$&cross_up
  meas tran pin_up when v(dat_p)=$&half rise=1 td=$&cross_up
  meas tran cross_down when v(in_p)=v(in_n) fall=1 td=$&cross_up
  meas tran lvl_down when v(lvl_n)=$&half rise=1 td=$&cross_down
  meas tran pin_down when v(dat_n)=$&half rise=1 td=$&cross_down
  let delay_lvl = 1e12*(lvl_up - cross_up + lvl_down - cross_down)/2
  let delay_pin = 1e12*(pin_up - cross_up + pin_down - cross_down)/2
  echo "delay_lvl_$name{}_ps = $&delay_lvl"
  echo "delay_pin_$name{}_ps = $&delay_pin"
  if delay_pin gt delay_worst
    let delay_worst = delay_pin
  end
  if delay_pin lt delay_best
    let delay_best = delay_pin
  end

  * coarse-step overlap: every high and low time at both pins from 4 cycles before the new tap
  * is enabled to 6 cycles after the old one is dropped, none under 35 % of a period, no period
  * over 1.5 (a lost edge)
  let bad = 0
  let from = t_overlap - 4*per
  foreach pin dat_p dat_n
    meas tran rise_at when v($pin)=$&half rise=1 td=$&from
    let edge = rise_at
    let count = 0
    while count lt 22
      meas tran fall_at when v($pin)=$&half fall=1 td=$&edge
      meas tran next_at when v($pin)=$&half rise=1 td=$&fall_at
      let high = (fall_at - edge)/per
      let low = (next_at - fall_at)/per
      if high lt 0.35
        let bad = bad + 1
      end
      if low lt 0.35
        let bad = bad + 1
      end
      if high + low gt 1.5
        let bad = bad + 1
      end
      let edge = next_at
      let count = count + 1
    end
  end
  echo "overlap_bad_edges_$name = $&bad"
  let bad_total = bad_total + bad

  * coupled nodes over the whole run
  meas tran x_top max v(xlvl.xp) from=0 to=$&t_stop
  meas tran x_bottom min v(xlvl.xp) from=0 to=$&t_stop
  echo "x_max_$name{}_v = $&x_top"
  echo "x_min_$name{}_v = $&x_bottom"
end

* power at the last case, 400 MHz and vosc 1.25 V, over the settled window
let from = t_overlap - 12*per
let to = t_overlap
meas tran lane_current avg i(vdd) from=$&from to=$&to
meas tran dcc_current avg i(vdd_dcc) from=$&from to=$&to
let lane_power_uw = -1e6*vsup*lane_current
let dcc_power_uw = -1e6*vsup*dcc_current

let trim_low_mv = 1000*trim_low
let trim_high_mv = 1000*trim_high
echo "pair_open_deg = $&open_worst"
echo "pair_closed_deg = $&closed_worst"
let closed_size = abs(closed_worst)
echo "pair_closed_size_deg = $&closed_size"
echo "settle_ns = $&settle_worst"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "delay_min_ps = $&delay_best"
echo "delay_max_ps = $&delay_worst"
echo "overlap_bad_edges = $&bad_total"
echo "lane_power_uw = $&lane_power_uw"
echo "dcc_power_uw = $&dcc_power_uw"
rusage time
.endc
.end
