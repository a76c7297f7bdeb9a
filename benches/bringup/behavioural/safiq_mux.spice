* Behavioural multiplexers for bring-up only
.subckt safiq_mux_gates vosc vss in0 in1 in2 in3 in4 in5 e0 e1 e2 e3 e4 e5 out
bout out vss v = v(in0)*(v(e0) > 0.5) + v(in1)*(v(e1) > 0.5) + v(in2)*(v(e2) > 0.5)
+ + v(in3)*(v(e3) > 0.5) + v(in4)*(v(e4) > 0.5) + v(in5)*(v(e5) > 0.5)
.ends safiq_mux_gates
.subckt safiq_mux vosc vss in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out
xgates vosc vss in0 in1 in2 in3 in4 in5 s0 s1 s2 s3 s4 s5 out safiq_mux_gates
.ends safiq_mux
