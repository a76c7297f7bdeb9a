* Behavioural output buffer for bring-up only
.subckt safiq_buf vdd vss in out
bout outi vss v = v(in)
rout outi out 100
.ends safiq_buf
