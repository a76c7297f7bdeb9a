* safiq_buf_pair: paired tapered buffers of a lane into two 25 fF serialiser clock pins

.subckt safiq_buf_pair vdd vss in_p in_n out_p out_n

* first stages
* Twice the single buffer's first stage, 4.4 fF on each restorer output, taper of 2 to the output
* stages. With the cross-coupling below, the mean-delay mismatch of the two halves, which the
* corrector cannot see, fell from 0.57 to 0.16 degree sigma (30 samples at tt, 600 MHz).
xm1 mid_p in_p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2 mid_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm3 mid_n in_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4 mid_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* cross-coupled inverters between the first stages
* minimum size, a third of the first stages. Twice this width halved the mean-delay mismatch
* again but spread the halves' duty to 2.1 degrees sigma.
xm5 mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7 mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stages
* 2.4/4.8 as the single buffer, 68 ps rise into 25 fF at 1.8 V with margin for ss
xm9 out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm10 out_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm11 out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm12 out_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* local route between the stages
cwire_p mid_p vss 1f
cwire_n mid_n vss 1f

.ends safiq_buf_pair
