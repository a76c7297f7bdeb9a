* Behavioural level restorer for bring-up only
.subckt safiq_lvl vdd vss in out
bout out vss v = v(vdd) * 0.5 * (1 + tanh(20 * (v(in) - 0.5)))
.ends safiq_lvl
