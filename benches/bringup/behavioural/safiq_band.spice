* Behavioural band bank for bring-up only (no load)
.subckt safiq_band vdd vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 band0 band1 band2
rtie band0 vss 1e9
.ends safiq_band
