* Behavioural loop filter for bring-up only
.subckt safiq_lpf vdd vss vctrl preset psel
r1 vctrl vc1 3.78k
c1 vc1 vss 170p
.ends safiq_lpf
