* SAFIQ inverter delay table, tt, 27 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

.subckt inverter in out vdd wn=0.42 l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={l}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l={l}
+ ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends

* supply and input
* The ramp takes 125 ps from 0 to 100 %, which is 100 ps from 10 to 90 %.
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 125p 125p 19.875n 40n)

* L = 0.15 um
xi_150_420_2   in out_150_420_2   vdd inverter wn=0.42 l=0.15
xi_150_420_5   in out_150_420_5   vdd inverter wn=0.42 l=0.15
xi_150_420_10  in out_150_420_10  vdd inverter wn=0.42 l=0.15
xi_150_420_25  in out_150_420_25  vdd inverter wn=0.42 l=0.15
xi_150_840_2   in out_150_840_2   vdd inverter wn=0.84 l=0.15
xi_150_840_5   in out_150_840_5   vdd inverter wn=0.84 l=0.15
xi_150_840_10  in out_150_840_10  vdd inverter wn=0.84 l=0.15
xi_150_840_25  in out_150_840_25  vdd inverter wn=0.84 l=0.15
xi_150_1680_2  in out_150_1680_2  vdd inverter wn=1.68 l=0.15
xi_150_1680_5  in out_150_1680_5  vdd inverter wn=1.68 l=0.15
xi_150_1680_10 in out_150_1680_10 vdd inverter wn=1.68 l=0.15
xi_150_1680_25 in out_150_1680_25 vdd inverter wn=1.68 l=0.15

* L = 0.3 um
xi_300_420_2   in out_300_420_2   vdd inverter wn=0.42 l=0.3
xi_300_420_5   in out_300_420_5   vdd inverter wn=0.42 l=0.3
xi_300_420_10  in out_300_420_10  vdd inverter wn=0.42 l=0.3
xi_300_420_25  in out_300_420_25  vdd inverter wn=0.42 l=0.3
xi_300_840_2   in out_300_840_2   vdd inverter wn=0.84 l=0.3
xi_300_840_5   in out_300_840_5   vdd inverter wn=0.84 l=0.3
xi_300_840_10  in out_300_840_10  vdd inverter wn=0.84 l=0.3
xi_300_840_25  in out_300_840_25  vdd inverter wn=0.84 l=0.3
xi_300_1680_2  in out_300_1680_2  vdd inverter wn=1.68 l=0.3
xi_300_1680_5  in out_300_1680_5  vdd inverter wn=1.68 l=0.3
xi_300_1680_10 in out_300_1680_10 vdd inverter wn=1.68 l=0.3
xi_300_1680_25 in out_300_1680_25 vdd inverter wn=1.68 l=0.3

* loads
cl_150_420_2   out_150_420_2   0 2f
cl_150_420_5   out_150_420_5   0 5f
cl_150_420_10  out_150_420_10  0 10f
cl_150_420_25  out_150_420_25  0 25f
cl_150_840_2   out_150_840_2   0 2f
cl_150_840_5   out_150_840_5   0 5f
cl_150_840_10  out_150_840_10  0 10f
cl_150_840_25  out_150_840_25  0 25f
cl_150_1680_2  out_150_1680_2  0 2f
cl_150_1680_5  out_150_1680_5  0 5f
cl_150_1680_10 out_150_1680_10 0 10f
cl_150_1680_25 out_150_1680_25 0 25f
cl_300_420_2   out_300_420_2   0 2f
cl_300_420_5   out_300_420_5   0 5f
cl_300_420_10  out_300_420_10  0 10f
cl_300_420_25  out_300_420_25  0 25f
cl_300_840_2   out_300_840_2   0 2f
cl_300_840_5   out_300_840_5   0 5f
cl_300_840_10  out_300_840_10  0 10f
cl_300_840_25  out_300_840_25  0 25f
cl_300_1680_2  out_300_1680_2  0 2f
cl_300_1680_5  out_300_1680_5  0 5f
cl_300_1680_10 out_300_1680_10 0 10f
cl_300_1680_25 out_300_1680_25 0 25f

.control
set num_threads=1

foreach supply 1.0 1.1 1.2 1.8
  alter vdd dc = $supply
  alter @vin[pulse] = [ 0 $supply 100p 125p 125p 19.875n 40n ]

* Keep the 1 ps step limit. A 2 ps limit stalls the run at the 20.1 ns edge
* (timestep too small), and 5 ps or more puts 3 to 10 % on the fast transitions.
  tran 10p 40n 0 1p

  let mid = 0.5*$supply
  let low = 0.2*$supply
  let high = 0.8*$supply

  foreach l 150 300
    foreach wn 420 840 1680
      foreach load 2 5 10 25
        set out = out_{$l}_{$wn}_{$load}

* A failed meas leaves its result vector untouched, so every result is preset
* to -1 and the make recipe rejects any row that still holds it.
        let tphl = -1
        let tplh = -1
        let trise = -1
        let tfall = -1
        meas tran tphl trig v(in) val=$&mid rise=1 targ v({$out}) val=$&mid fall=1
        meas tran tplh trig v(in) val=$&mid fall=1 targ v({$out}) val=$&mid rise=1
        meas tran tfall trig v({$out}) val=$&high fall=1 targ v({$out}) val=$&low fall=1
        meas tran trise trig v({$out}) val=$&low rise=1 targ v({$out}) val=$&high rise=1

        let l_um = $l/1000
        let wn_um = $wn/1000
        let wp_um = 2*wn_um
        let tphl_ps = tphl*1e12
        let tplh_ps = tplh*1e12
        let trise_ps = trise*1e12
        let tfall_ps = tfall*1e12
        echo $supply $&l_um $&wn_um $&wp_um $load $&tphl_ps $&tplh_ps $&trise_ps $&tfall_ps >> inverter_delay.dat
      end
    end
  end
end
.endc
.end
