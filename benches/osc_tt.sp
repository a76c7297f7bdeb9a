SAFIQ oscillator core, typical corner, bands and fine code from a symmetric start

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/safiq_rings.spice
.include ../spice/safiq_dac.spice
.include ../spice/safiq_band.spice

* supplies and reference
vdd vdd 0 1.8
vsup vsrc 0 pwl(0 0 100p 1.0)
rsup vsrc vosc 1
iref idac 0 10u

* fine code, mid (t0..t5 high)
vt0 tt0 0 1.8
vt1 tt1 0 1.8
vt2 tt2 0 1.8
vt3 tt3 0 1.8
vt4 tt4 0 1.8
vt5 tt5 0 1.8
vt6 tt6 0 0
vt7 tt7 0 0
vt8 tt8 0 0
vt9 tt9 0 0
vt10 tt10 0 0
vt11 tt11 0 0
rt0 tt0 t0 1k
rt1 tt1 t1 1k
rt2 tt2 t2 1k
rt3 tt3 t3 1k
rt4 tt4 t4 1k
rt5 tt5 t5 1k
rt6 tt6 t6 1k
rt7 tt7 t7 1k
rt8 tt8 t8 1k
rt9 tt9 t9 1k
rt10 tt10 t10 1k
rt11 tt11 t11 1k

* band bits
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0

xrings vosc 0 a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_rings
xdac vdd vosc 0 idac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb safiq_dac
xband vdd 0 a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 band0 band1 band2 safiq_band

* two mux inputs on every node
cmux_a0 a0 0 8f
cmux_a1 a1 0 8f
cmux_a2 a2 0 8f
cmux_b0 b0 0 8f
cmux_b1 b1 0 8f
cmux_b2 b2 0 8f
cmux_c0 c0 0 8f
cmux_c1 c1 0 8f
cmux_c2 c2 0 8f
cmux_d0 d0 0 8f
cmux_d1 d1 0 8f
cmux_d2 d2 0 8f

* symmetric start, A = C and B = D
.ic v(a0)=0 v(a1)=0.9 v(a2)=0 v(c0)=0 v(c1)=0.9 v(c2)=0
+ v(b0)=0 v(b1)=0.9 v(b2)=0 v(d0)=0 v(d1)=0.9 v(d2)=0

.options method=trap klu
.tran 20p 60n uic

.control
set num_threads=1
set tw = 35n

* frequency, quadrature and current per band and vosc, mid code
echo "band2 band1 band0 vosc_V f_MHz a0c0_deg a0b0_deg i_mA"
foreach bit2 0 1.8
  alter vb2 dc = $bit2
  foreach bit1 0 1.8
    alter vb1 dc = $bit1
    foreach bit0 0 1.8
      alter vb0 dc = $bit0
      foreach vo 0.9 1.0 1.1 1.2
        alter @vsup[pwl] = [ 0 0 100p $vo ]
        tran 20p 60n uic
        let vh = $vo / 2
        meas tran ta when v(a0)=$&vh rise=1 td=$tw
        meas tran tp trig v(a0) val=$&vh rise=1 td=$tw targ v(a0) val=$&vh rise=5 td=$tw
        meas tran tc when v(c0)=$&vh rise=1 td=$&ta
        meas tran tb when v(b0)=$&vh rise=1 td=$&ta
        let per = tp / 4
        let tend = ta + tp
        meas tran isup avg i(vsup) from=$&ta to=$&tend
        let f = 1e-6 / per
        let pc = (tc - ta) / per * 360
        let pb = (tb - ta) / per * 360
        let im = -1e3 * isup
        echo "$bit2 $bit1 $bit0 $vo $&f $&pc $&pb $&im"
      end
    end
  end
end

* b0 - a0 against fine code, band 0 at 1.0 V
echo "code a0b0_deg f_MHz"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter @vsup[pwl] = [ 0 0 100p 1.0 ]
foreach code 0 3 6 9 12
  let k = 0
  while k < 12
    set unit = "$&k"
    if k < $code
      alter vt$unit dc = 1.8
    else
      alter vt$unit dc = 0
    end
    let k = k + 1
  end
  tran 20p 60n uic
  meas tran ta when v(a0)=0.5 rise=1 td=$tw
  meas tran tp trig v(a0) val=0.5 rise=1 td=$tw targ v(a0) val=0.5 rise=5 td=$tw
  meas tran tb when v(b0)=0.5 rise=1 td=$&ta
  let per = tp / 4
  let f = 1e-6 / per
  let pb = (tb - ta) / per * 360
  echo "$code $&pb $&f"
end
rusage all
.endc

.end
