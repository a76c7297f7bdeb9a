SAFIQ data-lane duty-cycle corrector: duty, settling, delay, power and swing on the coupled node

* separate supply for the corrector, for its power
vdd vdd 0 {vdd}
vdd_dcc vdd_dcc 0 {vdd}

* input through a real source: 100 ps ramps into 1 kOhm and two of the kit's inverters, duty and
* frequency set per run; vin senses the current that the driver gives the corrector
vsrc src 0 pulse(0 {vdd} 1n 100p 100p 733p 1667p)
rsrc src src_r 1k
xdrive_1 src_r 0 0 vdd vdd src_b sky130_fd_sc_hd__inv_1
xdrive_2 src_b 0 0 vdd vdd drv sky130_fd_sc_hd__inv_2
vin drv in 0

* corrector into the data buffer and the serialiser pin
xdut vdd_dcc 0 in out safiq_dcc
xbuf vdd 0 out ck safiq_buf
cpin ck 0 25f

* power drawn from the input, which the restorer supplies in the chip
bdrive drive 0 v=v(in)*i(vin)

.option method=trap
.control
set num_threads=1
let vsup = @vdd[dc]
let half = vsup/2
let error_worst = 0
let settle_worst = 0
let x_high = 0
let x_low = vsup

* 40 and 60 % at 400 and 600 MHz, then 50 % at 600 MHz for delay and power
foreach case 1 2 3 4 5
  if $case = 1
    set name = f400_d40
    let fin = 400e6
    let duty = 0.4
  end
  if $case = 2
    set name = f400_d60
    let fin = 400e6
    let duty = 0.6
  end
  if $case = 3
    set name = f600_d40
    let fin = 600e6
    let duty = 0.4
  end
  if $case = 4
    set name = f600_d60
    let fin = 600e6
    let duty = 0.6
  end
  if $case = 5
    set name = f600_d50
    let fin = 600e6
    let duty = 0.5
  end
  let per = 1/fin
  let width = duty*per - 100e-12
  let tstop = 1e-6
  if $case = 5
    let tstop = 600e-9
  end
  set high = "$&vsup"
  set period = "$&per"
  set pulse_width = "$&width"
  set stop = "$&tstop"
  alter vsrc pulse = [ 0 $high 1n 100p 100p $pulse_width $period ]
  tran 5p $stop

  * final duty at the buffer output, mean of the last ten cycles
  let t0 = tstop - 12*per
  meas tran first when v(ck)=$&half rise=1 td=$&t0
  let start = first
  let high_time = 0
  foreach n 1 2 3 4 5 6 7 8 9 10
    meas tran fall_at when v(ck)=$&half fall=1 td=$&start
    meas tran rise_at when v(ck)=$&half rise=1 td=$&fall_at
    let high_time = high_time + fall_at - start
    let start = rise_at
  end
  let final = 100*high_time/(start - first)
  echo "duty_$name{}_pct = $&final"
  meas tran control avg v(xdut.vctl) from=$&first to=$&start
  echo "vctl_$name{}_v = $&control"

  * coupled node over the whole run, start-up included
  meas tran x_top max v(xdut.x) from=0 to=$&tstop
  meas tran x_bottom min v(xdut.x) from=0 to=$&tstop
  echo "x_max_$name{}_v = $&x_top"
  echo "x_min_$name{}_v = $&x_bottom"
  if x_top gt x_high
    let x_high = x_top
  end
  if x_bottom lt x_low
    let x_low = x_bottom
  end

  let error = abs(final - 50)
  if error gt error_worst
    let error_worst = error
  end

  * settling, one cycle every 5 ns, the last cycle more than 1 % off ends the count
  let last_bad = 0
  let t0 = 5e-9
  while t0 lt tstop - 14*per
    meas tran rise_a when v(ck)=$&half rise=1 td=$&t0
    meas tran fall_a when v(ck)=$&half fall=1 td=$&rise_a
    meas tran rise_b when v(ck)=$&half rise=1 td=$&fall_a
    let cycle = 100*(fall_a - rise_a)/(rise_b - rise_a)
    if abs(cycle - final) gt 1
      let last_bad = rise_b
    end
    let t0 = t0 + 5e-9
  end
  let settle = 1e9*last_bad
  echo "settle_$name{}_ns = $&settle"
  if settle gt settle_worst
    let settle_worst = settle
  end

  * rising-edge delay from in to out, mean of five cycles
  if $case gt 2
    let t0 = tstop - 8*per
    let delay = 0
    foreach n 1 2 3 4 5
      meas tran in_at when v(in)=$&half rise=$n td=$&t0
      meas tran out_at when v(out)=$&half rise=1 td=$&in_at
      let delay = delay + (out_at - in_at)/5
    end
    let delay_ps = 1e12*delay
    echo "delay_$name{}_ps = $&delay_ps"
  end
end

* ramp at the slicer side of the input resistor, 10-90
let ramp_low = 0.1*vsup
let ramp_high = 0.9*vsup
let t0 = tstop - 3*per
meas tran ramp_start when v(xdut.r)=$&ramp_low rise=1 td=$&t0
meas tran ramp_end when v(xdut.r)=$&ramp_high rise=1 td=$&ramp_start
let ramp_ps = 1e12*(ramp_end - ramp_start)

* power over the last 20 cycles of the 50 % run at 600 MHz
let t0 = tstop - 20*per
meas tran supply_current avg i(vdd_dcc) from=$&t0 to=$&tstop
meas tran drive_average avg v(drive) from=$&t0 to=$&tstop
let power_uw = -1e6*vsup*supply_current
let drive_power_uw = 1e6*drive_average

echo "duty_error_pct = $&error_worst"
echo "settle_ns = $&settle_worst"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
echo "drive_power_uw = $&drive_power_uw"
echo "ramp_ps = $&ramp_ps"
let x_headroom_mv = 1000*(vsup - x_high)
echo "x_max_v = $&x_high"
echo "x_min_v = $&x_low"
echo "x_headroom_mv = $&x_headroom_mv"
rusage time
.endc
.end
