* Behavioural bias for bring-up only
.subckt safiq_bias vdd vss en icp0 icp1 icp idac
.param unit_current=3.17u
bicp icp vss i = {unit_current} * (v(en) > 0.9) * (10 + 4*(v(icp0) > 0.9) + 10*(v(icp1) > 0.9) + 4*(v(icp0) > 0.9)*(v(icp1) > 0.9))
bidac idac vss i = 10u * (v(en) > 0.9)
.ends safiq_bias
