safiq_mux tt: six-phase ring, select steps, gates alone
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/safiq_mux.spice
.option method=trap
.param vosc_v=1.05 per=1.6667n edge=250p

* ring supply
vvosc vosc 0 dc {vosc_v}

* six-phase ring stand-in, 60 degrees apart, in1 lags in0
vring0 ring0 0 pulse(0 {vosc_v} {0*per/6} {edge} {edge} {per/2-edge} {per})
vring1 ring1 0 pulse(0 {vosc_v} {1*per/6} {edge} {edge} {per/2-edge} {per})
vring2 ring2 0 pulse(0 {vosc_v} {2*per/6} {edge} {edge} {per/2-edge} {per})
vring3 ring3 0 pulse(0 {vosc_v} {3*per/6} {edge} {edge} {per/2-edge} {per})
vring4 ring4 0 pulse(0 {vosc_v} {4*per/6} {edge} {edge} {per/2-edge} {per})
vring5 ring5 0 pulse(0 {vosc_v} {5*per/6} {edge} {edge} {per/2-edge} {per})
rring0 ring0 in0 2k
rring1 ring1 in1 2k
rring2 ring2 in2 2k
rring3 ring3 in3 2k
rring4 ring4 in4 2k
rring5 ring5 in5 2k

* selects from the 1.8 V logic
vsel0 sel0 0 pulse(1.8 1.8 0 100p 100p 1u 2u)
vsel1 sel1 0 pulse(0 0 0 100p 100p 1u 2u)
vsel2 sel2 0 pulse(0 0 0 100p 100p 1u 2u)
vsel3 sel3 0 pulse(0 0 0 100p 100p 1u 2u)
vsel4 sel4 0 pulse(0 0 0 100p 100p 1u 2u)
vsel5 sel5 0 pulse(0 0 0 100p 100p 1u 2u)
rsel0 sel0 s0 1k
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel3 sel3 s3 1k
rsel4 sel4 s4 1k
rsel5 sel5 s5 1k

* data mux into the restorer coupling cap
xmux vosc 0 in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out safiq_mux
cload out 0 100f

* gates alone, clock-lane use, own copy of the ring
rgring0 ring0 g0 2k
rgring1 ring1 g1 2k
rgring2 ring2 g2 2k
rgring3 ring3 g3 2k
rgring4 ring4 g4 2k
rgring5 ring5 g5 2k
ven0 en0 0 dc {vosc_v}
ven1 en1 0 dc 0
ven2 en2 0 dc 0
ven3 en3 0 dc 0
ven4 en4 0 dc 0
ven5 en5 0 dc 0
xgates vosc 0 g0 g1 g2 g3 g4 g5 en0 en1 en2 en3 en4 en5 gout safiq_mux_gates
cgload gout 0 100f

.control
set num_threads=1
let per = 1.6667e-9
let vth = 0.525
let deg = 360/per

* selected input to output, mux and gates alone
echo
echo "input  mux: period_ps duty_% rise_dly_ps fall_dly_ps tr_ps tf_ps   gates: duty_% rise_dly_ps fall_dly_ps"
foreach k 0 1 2 3 4 5
  foreach j 0 1 2 3 4 5
    alter vsel$j pulse = [ 0 0 0 100p 100p 1u 2u ]
    alter ven$j dc = 0
  end
  alter vsel$k pulse = [ 1.8 1.8 0 100p 100p 1u 2u ]
  alter ven$k dc = 1.05
  tran 2p 9n 0 5p
  let tstart = 5n
  let tinr = -1
  let tinf = -1
  let toutr = -1
  let toutr2 = -1
  let toutf = -1
  let tgr = -1
  let tgf = -1
  let tgr2 = -1
  let tr = -1
  let tf = -1
  meas tran tinr when v(in$k)=$&vth rise=1 td=$&tstart
  meas tran tinf when v(in$k)=$&vth fall=1 td=$&tinr
  meas tran toutr when v(out)=$&vth rise=1 td=$&tinr
  meas tran toutf when v(out)=$&vth fall=1 td=$&tinf
  meas tran toutr2 when v(out)=$&vth rise=1 td=$&toutf
  meas tran tgr when v(gout)=$&vth rise=1 td=$&tinr
  meas tran tgf when v(gout)=$&vth fall=1 td=$&tinf
  meas tran tgr2 when v(gout)=$&vth rise=1 td=$&tgf
  meas tran tr trig v(out) val=0.105 rise=1 td=$&tinr targ v(out) val=0.945 rise=1 td=$&tinr
  meas tran tf trig v(out) val=0.945 fall=1 td=$&tinf targ v(out) val=0.105 fall=1 td=$&tinf
  let pmux = toutr2 - toutr
  let dmux = 100*(toutf - toutr)/pmux
  let dg = 100*(tgf - tgr)/(tgr2 - tgr)
  let ok = (tinr gt 0) and (tinf gt 0) and (toutr gt 0) and (toutf gt 0) and (toutr2 gt 0) and (tgr gt 0) and (tgf gt 0) and (tgr2 gt 0) and (tr gt 0) and (tf gt 0)
  let drm = (toutr - tinr)*1e12
  let dfm = (toutf - tinf)*1e12
  let drg = (tgr - tinr)*1e12
  let dfg = (tgf - tinf)*1e12
  let pmux = pmux*1e12
  let tr = tr*1e12
  let tf = tf*1e12
  echo "RESULT sel $k $&ok : $&pmux $&dmux $&drm $&dfm $&tr $&tf : $&dg $&drg $&dfg"
end

* select steps, up is in0 to in1, down is in1 to in0
alter ven0 dc = 0
echo
echo "step up=1 j  tsw_ns  min_high_deg min_low_deg  rises expected"
foreach dir 1 0
  foreach j 0 1 2 3 4 5 6 7
    foreach m 2 3 4 5
      alter vsel$m pulse = [ 0 0 0 100p 100p 1u 2u ]
    end
    let tsw = 4e-9 + $j*per/8
    if $dir = 1
      alter vsel0 pulse = [ 1.8 0 $&tsw 100p 100p 1u 2u ]
      alter vsel1 pulse = [ 0 1.8 $&tsw 100p 100p 1u 2u ]
      set old = in0
      set new = in1
    else
      alter vsel0 pulse = [ 0 1.8 $&tsw 100p 100p 1u 2u ]
      alter vsel1 pulse = [ 1.8 0 $&tsw 100p 100p 1u 2u ]
      set old = in1
      set new = in0
    end
    tran 10p 11.5n 0 10p
    linearize
    let tsw = 4e-9 + $j*per/8
    let t1 = 2.5e-9
    let t2 = 11e-9

    * high and low times over the window
    let tf = -1
    meas tran tf when v(out)=$&vth fall=1 td=$&t1
    let minhi = 1
    let minlo = 1
    let nr = 0
    let ok = tf gt 0
    while ok
      let tr = -1
      meas tran tr when v(out)=$&vth rise=1 td=$&tf
      if tr lt 0 or tr gt t2
        break
      end
      let nr = nr + 1
      let minlo = min(minlo, tr - tf)
      let tf = -1
      meas tran tf when v(out)=$&vth fall=1 td=$&tr
      if tf lt 0
        break
      end
      let minhi = min(minhi, tf - tr)
    end

    * rising edges in the window, output against the ideal step
    let tm = -1
    meas tran tm when v($old)=$&vth fall=1 td=7n
    let n = length(time)
    let tt = time[1,n-1]
    let bold = v($old) gt vth
    let bnew = v($new) gt vth
    let rises = nr
    let eold = mean(((bold[1,n-1] - bold[0,n-2]) gt 0.5) and (tt ge t1) and (tt le tm))*(n-1)
    let enew = mean(((bnew[1,n-1] - bnew[0,n-2]) gt 0.5) and (tt ge tm) and (tt le t2))*(n-1)
    let expected = eold + enew
    let hideg = minhi*deg
    let lodeg = minlo*deg
    let tswns = tsw*1e9
    let okm = tm gt 0
    echo "STEP $dir $j $&tswns $&hideg $&lodeg $&rises $&expected $&okm"
  end
end
.endc
.end
