* Behavioural charge pump for bring-up only
.subckt safiq_cp vdd vss en icp up upb dn dnb vctrl
vsense vdd icp 0
bpump vss vctrl i = i(vsense) * (v(en) > 0.9) * ((v(up) > 0.9) - (v(dn) > 0.9))
.ends safiq_cp
