* Behavioural regulator for bring-up only
.subckt safiq_ldo vdd vss vctrl vosc
rgate vctrl gate 1k
cgate gate vss 4.7p
bpass vosc_int vss v = v(gate) - 0.15
rpass vosc_int vosc 2
cout vosc vss 30p
.ends safiq_ldo
