SAFIQ data-lane duty corrector closed around the pair restorer and buffers: duty, settling, trim, power and coupled-node swing
.param vosc=1.05 per=1.6667n tr=100p t0=1n duty_p=0.41 duty_n=0.39

* supplies, the corrector on its own for its power
vdd vdd 0 {vdd}
vdd_dcc vdd_dcc 0 {vdd}
vvosc vosc 0 {vosc}

* mux output stage on vosc, the restorer's real source
.subckt mux_out in out vosc
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends mux_out

* data pair, P and N 180 degrees apart, each with its own duty, inverted for the output stage
vp p_bar 0 pulse({vosc} 0 {t0} {tr} {tr} {duty_p*per-tr} {per})
vn n_bar 0 pulse({vosc} 0 {t0+per/2} {tr} {tr} {duty_n*per-tr} {per})
xout_p p_bar in_p vosc mux_out
xout_n n_bar in_n vosc mux_out

* restorer, paired buffers, pins and corrector
xlvl vdd 0 in_p in_n trim_p trim_n lvl_p lvl_n safiq_pair_lvl
xbuf vdd 0 lvl_p lvl_n dat_p dat_n safiq_buf_pair
cpin_p dat_p 0 25f
cpin_n dat_n 0 25f
xdcc vdd_dcc 0 dat_p dat_n trim_p trim_n safiq_dcc
btrim trim_diff 0 v=v(trim_p)-v(trim_n)

* the integrator and its inputs start balanced
.ic v(xdcc.vint)={vdd/2} v(xdcc.zi)={vdd/2} v(xdcc.sp)={vdd/2} v(xdcc.sn)={vdd/2} v(xdcc.sp1)={vdd/2} v(xdcc.sn1)={vdd/2}

.option method=trap
.control
set num_threads=1
let vsup = @vdd[dc]
let half = vsup/2
let error_worst = 0
let settle_worst = 0
let trim_low = 1
let trim_high = -1
let x_high = 0
let x_low = vsup

* mean duty 40 and 60 % at 400 and 600 MHz, P and N 2 % apart so the corrector has work, then
* 50 % at vosc 1.25 V for the largest swing on the coupled nodes
foreach case 1 2 3 4 5
  if $case = 1
    set name = f400_d40
    alterparam per = 2.5n
    alterparam duty_p = 0.41
    alterparam duty_n = 0.39
    set per_value = 2.5e-9
  end
  if $case = 2
    set name = f400_d60
    alterparam duty_p = 0.59
    alterparam duty_n = 0.61
  end
  if $case = 3
    set name = f600_d40
    alterparam per = 1.6667n
    alterparam duty_p = 0.41
    alterparam duty_n = 0.39
    set per_value = 1.6667e-9
  end
  if $case = 4
    set name = f600_d60
    alterparam duty_p = 0.59
    alterparam duty_n = 0.61
  end
  if $case = 5
    set name = f600_d50_v125
    alterparam vosc = 1.25
    alterparam duty_p = 0.5
    alterparam duty_n = 0.5
  end
  reset
  let per = $per_value
  let tstop = 350e-9
  tran 10p 350n

  * duty at both pins over the last ten cycles
  let from = tstop - 12*per
  foreach pin dat_p dat_n
    meas tran first when v($pin)=$&half rise=1 td=$&from
    let start = first
    let high_time = 0
    foreach n 1 2 3 4 5 6 7 8 9 10
      meas tran fall_at when v($pin)=$&half fall=1 td=$&start
      meas tran rise_at when v($pin)=$&half rise=1 td=$&fall_at
      let high_time = high_time + fall_at - start
      let start = rise_at
    end
    let final = 100*high_time/(start - first)
    echo "duty_$pin{}_$name{}_pct = $&final"
    let error = abs(final - 50)
    if error gt error_worst
      let error_worst = error
    end
  end
  meas tran trim_final avg v(trim_diff) from=$&first to=$&start
  let trim_final_mv = 1000*trim_final
  echo "trim_$name{}_mv = $&trim_final_mv"
  if trim_final lt trim_low
    let trim_low = trim_final
  end
  if trim_final gt trim_high
    let trim_high = trim_final
  end

  * settling of dat_p's duty, one cycle every 5 ns, the last cycle more than 0.2 % off the
  * final duty of the last ten cycles ends the count
  meas tran first when v(dat_p)=$&half rise=1 td=$&from
  meas tran fall_at when v(dat_p)=$&half fall=1 td=$&first
  meas tran rise_at when v(dat_p)=$&half rise=1 td=$&fall_at
  let high_time = fall_at - first
  let settled = 100*high_time/(rise_at - first)
  let last_bad = 0
  let t0 = 5e-9
  while t0 lt tstop - 14*per
    meas tran rise_a when v(dat_p)=$&half rise=1 td=$&t0
    meas tran fall_a when v(dat_p)=$&half fall=1 td=$&rise_a
    meas tran rise_b when v(dat_p)=$&half rise=1 td=$&fall_a
    let cycle = 100*(fall_a - rise_a)/(rise_b - rise_a)
    if abs(cycle - settled) gt 0.2
      let last_bad = rise_b
    end
    let t0 = t0 + 5e-9
  end
  let settle = 1e9*last_bad
  echo "settle_$name{}_ns = $&settle"
  if settle gt settle_worst
    let settle_worst = settle
  end

  * the restorer's coupled nodes over the whole run, start-up included
  foreach node xlvl.xp xlvl.xn
    meas tran x_top max v($node) from=0 to=$&tstop
    meas tran x_bottom min v($node) from=0 to=$&tstop
    if x_top gt x_high
      let x_high = x_top
    end
    if x_bottom lt x_low
      let x_low = x_bottom
    end
  end
  echo "x_max_$name{}_v = $&x_high"
  echo "x_min_$name{}_v = $&x_low"
end

* corrector power over the last 20 cycles of the last case
let from = tstop - 20*per
meas tran supply_current avg i(vdd_dcc) from=$&from to=$&tstop
let power_uw = -1e6*vsup*supply_current

let trim_low_mv = 1000*trim_low
let trim_high_mv = 1000*trim_high
let x_headroom_mv = 1000*(vsup - x_high)
let x_floor_mv = 1000*x_low
echo "duty_error_pct = $&error_worst"
echo "settle_ns = $&settle_worst"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "power_uw = $&power_uw"
echo "x_max_v = $&x_high"
echo "x_min_v = $&x_low"
echo "x_headroom_mv = $&x_headroom_mv"
echo "x_floor_mv = $&x_floor_mv"
rusage time
.endc
.end
