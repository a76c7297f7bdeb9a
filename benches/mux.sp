SAFIQ data mux: input-to-input delay spread and select steps at 600 MHz, into the pair restorers
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.param per=1.6667n

* supplies, vosc at the low end of its range at 600 MHz; the control block also runs 1.25 V
vdd vdd 0 {vdd}
vvosc vosc 0 1.05

* six ring phases 60 degrees apart, each through three inverters of the ring's own size on vosc, in1 lags in0
.subckt ring_stage in out vosc
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp out in vosc vosc sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.667 as=1.667 pd=12.08 ps=12.08
.ends ring_stage
vring0 ring0 0 pulse(0 {vdd} {0*per/6} 100p 100p {per/2-100p} {per})
vring1 ring1 0 pulse(0 {vdd} {1*per/6} 100p 100p {per/2-100p} {per})
vring2 ring2 0 pulse(0 {vdd} {2*per/6} 100p 100p {per/2-100p} {per})
vring3 ring3 0 pulse(0 {vdd} {3*per/6} 100p 100p {per/2-100p} {per})
vring4 ring4 0 pulse(0 {vdd} {4*per/6} 100p 100p {per/2-100p} {per})
vring5 ring5 0 pulse(0 {vdd} {5*per/6} 100p 100p {per/2-100p} {per})
xring0 ring0 in0a vosc ring_stage
xringb0 in0a in0b vosc ring_stage
xring1 ring1 in1a vosc ring_stage
xringb1 in1a in1b vosc ring_stage
xring2 ring2 in2a vosc ring_stage
xringb2 in2a in2b vosc ring_stage
xring3 ring3 in3a vosc ring_stage
xringb3 in3a in3b vosc ring_stage
xring4 ring4 in4a vosc ring_stage
xringb4 in4a in4b vosc ring_stage
xring5 ring5 in5a vosc ring_stage
xringb5 in5a in5b vosc ring_stage
xrings0 in0b in0 vosc ring_stage
xrings1 in1b in1 vosc ring_stage
xrings2 in2b in2 vosc ring_stage
xrings3 in3b in3 vosc ring_stage
xrings4 in4b in4 vosc ring_stage
xrings5 in5b in5 vosc ring_stage

* the rest of a ring node's load: band bank, followers, wire
cnode0 in0 0 40f
cnode1 in1 0 40f
cnode2 in2 0 40f
cnode3 in3 0 40f
cnode4 in4 0 40f
cnode5 in5 0 40f

* the same six phases again for the N muxes, so that every node carries two mux inputs as in the top
xring0n ring0 in0c vosc ring_stage
xringb0n in0c in0d vosc ring_stage
xring1n ring1 in1c vosc ring_stage
xringb1n in1c in1d vosc ring_stage
xring2n ring2 in2c vosc ring_stage
xringb2n in2c in2d vosc ring_stage
xring3n ring3 in3c vosc ring_stage
xringb3n in3c in3d vosc ring_stage
xring4n ring4 in4c vosc ring_stage
xringb4n in4c in4d vosc ring_stage
xring5n ring5 in5c vosc ring_stage
xringb5n in5c in5d vosc ring_stage
xrings0n in0d in0n vosc ring_stage
xrings1n in1d in1n vosc ring_stage
xrings2n in2d in2n vosc ring_stage
xrings3n in3d in3n vosc ring_stage
xrings4n in4d in4n vosc ring_stage
xrings5n in5d in5n vosc ring_stage
cnode0n in0n 0 40f
cnode1n in1n 0 40f
cnode2n in2n 0 40f
cnode3n in3n 0 40f
cnode4n in4n 0 40f
cnode5n in5n 0 40f

* selects from the 1.8 V logic, driver input low selects
vsel0 sel0 0 pulse(0 0 0 100p 100p 1u 2u)
vsel1 sel1 0 pulse({vdd} {vdd} 0 100p 100p 1u 2u)
vsel2 sel2 0 pulse({vdd} {vdd} 0 100p 100p 1u 2u)
vsel3 sel3 0 pulse({vdd} {vdd} 0 100p 100p 1u 2u)
vsel4 sel4 0 pulse({vdd} {vdd} 0 100p 100p 1u 2u)
vsel5 sel5 0 pulse({vdd} {vdd} 0 100p 100p 1u 2u)
xsel0 sel0 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
xsel1 sel1 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
xsel2 sel2 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
xsel3 sel3 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1
xsel4 sel4 0 0 vdd vdd s4 sky130_fd_sc_hd__inv_1
xsel5 sel5 0 0 vdd vdd s5 sky130_fd_sc_hd__inv_1

* data and clock muxes, P on the phases and N on the phases turned by three, as in the top
* The clock lane is the analog top's cell, with input 0 always on. The figures are read on the P
* outputs, out and clock_out.
xmux vosc 0 in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out safiq_mux
xmux_n vosc 0 in3n in4n in5n in0n in1n in2n s0 s1 s2 s3 s4 s5 out_n safiq_mux
xclock vosc 0 in0 in1 in2 in3 in4 in5 clock_out safiq_mux_clock
xclock_n vosc 0 in3n in4n in5n in0n in1n in2n clock_out_n safiq_mux_clock

* each lane into its pair restorer and buffers, the trims on the corrector's reference level
vtrim trim 0 {0.45*vdd}
xlvl vdd 0 out out_n trim trim lvl_p lvl_n safiq_pair_lvl
xbuf vdd 0 lvl_p lvl_n pin_p pin_n safiq_buf_pair
xlvl_clock vdd 0 clock_out clock_out_n trim trim lvl_clock_p lvl_clock_n safiq_pair_lvl
xbuf_clock vdd 0 lvl_clock_p lvl_clock_n clock_pin_p clock_pin_n safiq_buf_pair
cpin_p pin_p 0 25f
cpin_n pin_n 0 25f
cpin_clock_p clock_pin_p 0 25f
cpin_clock_n clock_pin_n 0 25f

* Bypass: a device whose terminal voltages have not moved beyond its tolerances since its last
* evaluation keeps its currents and charges, which spares the static selects, enables and gates of
* the deselected inputs. The spreads read within 0.15 ps of the full evaluation at each corner.
.option method=trap klu bypass=1
.control
set num_threads=1
let vsup = @vdd[dc]
set high = "$&vsup"
let per = 1.6667e-9
let deg = 360 / per
let worst_rise = 0
let worst_fall = 0
let worst_offset = 0
let max_period = 0
let min_pulse = 360
let delay_sum = 0
let delay_count = 0

foreach supply 1.05 1.25
  alter vvosc dc = $supply
  let vh = $supply / 2

  * each input alone, delay through the mux averaged over three cycles
  * The cycles are read from 24 ns on, after the restorers' input bias (50 kOhm on about 100 fF)
  * has settled from the operating point, where every mux output sits high. Read from 6 ns, the
  * inputs whose edges come first read up to 5 ps slow at ss.
  let rise_min = 1
  let rise_max = 0
  let fall_min = 1
  let fall_max = 0
  foreach k 0 1 2 3 4 5
    foreach j 0 1 2 3 4 5
      alter vsel$j pulse = [ $high $high 0 100p 100p 1u 2u ]
    end
    alter vsel$k pulse = [ 0 0 0 100p 100p 1u 2u ]
    tran 5p 31n 23n
    let rise = 0
    let fall = 0
    let clock = 0
    foreach n 1 2 3
      meas tran tin when v(in$k)=$&vh rise=$n td=24n
      meas tran tout when v(out)=$&vh rise=1 td=$&tin
      meas tran tinf when v(in$k)=$&vh fall=$n td=24n
      meas tran toutf when v(out)=$&vh fall=1 td=$&tinf
      meas tran tclock when v(clock_out)=$&vh rise=1 td=$&tin
      let rise = rise + (tout - tin) / 3
      let fall = fall + (toutf - tinf) / 3
      let clock = clock + (tclock - tin) / 3
    end
    let rise_min = rise_min * (rise_min le rise) + rise * (rise lt rise_min)
    let rise_max = rise_max * (rise_max ge rise) + rise * (rise gt rise_max)
    let fall_min = fall_min * (fall_min le fall) + fall * (fall lt fall_min)
    let fall_max = fall_max * (fall_max ge fall) + fall * (fall gt fall_max)
    if $k = 0
      let offset = abs(rise - clock)
      let worst_offset = worst_offset * (worst_offset ge offset) + offset * (offset gt worst_offset)
    end
    let delay_sum = delay_sum + rise + fall
    let delay_count = delay_count + 2
  end
  let spread = rise_max - rise_min
  let worst_rise = worst_rise * (worst_rise ge spread) + spread * (spread gt worst_rise)
  let spread = fall_max - fall_min
  let worst_fall = worst_fall * (worst_fall ge spread) + spread * (spread gt worst_fall)

  * select swaps between neighbours at eight points of the cycle, up (0 to 1) and down (1 to 0),
  * at the low supply only, where the flops are slowest. Five rising edges always fit in the run, so a
  * lost edge shows as a period near 600 degrees instead of a failed measure.
  if $supply gt 1.1
    continue
  end
  foreach direction 1 0
    foreach j 0 1 2 3 4 5 6 7
      foreach m 2 3 4 5
        alter vsel$m pulse = [ $high $high 0 100p 100p 1u 2u ]
      end
      let at = 4e-9 + $j * per / 8
      set at = "$&at"
      if $direction = 1
        alter vsel0 pulse = [ 0 $high $at 100p 100p 1u 2u ]
        alter vsel1 pulse = [ $high 0 $at 100p 100p 1u 2u ]
      else
        alter vsel0 pulse = [ $high 0 $at 100p 100p 1u 2u ]
        alter vsel1 pulse = [ 0 $high $at 100p 100p 1u 2u ]
      end
      tran 10p 13n
      meas tran previous when v(out)=$&vh rise=1 td=2.5n
      foreach n 2 3 4 5
        meas tran next when v(out)=$&vh rise=$n td=2.5n
        meas tran low when v(out)=$&vh fall=1 td=$&previous
        let period = (next - previous) * deg
        let high_time = (low - previous) * deg
        let low_time = (next - low) * deg
        let max_period = max_period * (max_period ge period) + period * (period gt max_period)
        let min_pulse = min_pulse * (min_pulse le high_time) + high_time * (high_time lt min_pulse)
        let min_pulse = min_pulse * (min_pulse le low_time) + low_time * (low_time lt min_pulse)
        let previous = next
      end
    end
  end
  alter vsel0 pulse = [ 0 0 0 100p 100p 1u 2u ]
  alter vsel1 pulse = [ $high $high 0 100p 100p 1u 2u ]
end

let spread_rise_ps = worst_rise * 1e12
let spread_fall_ps = worst_fall * 1e12
let offset_ps = worst_offset * 1e12
let delay_ps = delay_sum / delay_count * 1e12
echo "mux_spread_rise_ps = $&spread_rise_ps"
echo "mux_spread_fall_ps = $&spread_fall_ps"
echo "mux_lane_offset_ps = $&offset_ps"
echo "mux_delay_ps = $&delay_ps"
echo "mux_step_max_period_deg = $&max_period"
echo "mux_step_min_pulse_deg = $&min_pulse"

rusage time
.endc
.end
