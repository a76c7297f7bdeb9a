* safiq_buf: non-inverting tapered buffer into a 25 fF serialiser clock pin

.subckt safiq_buf vdd vss in out

* first stage
* 2.2 fF on the restorer, taper of 4 to the output stage
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output stage
* 1.68/3.36 gives 68 ps rise into 25 fF at 1.8 V (tables/inverter_delay.csv), 2.4/4.8 leaves margin for ss
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* local route between the stages
cwire_mid mid vss 1f

.ends safiq_buf
