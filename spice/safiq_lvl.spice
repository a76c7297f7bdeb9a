* safiq_lvl: AC-coupled level restorer, vosc clock in, vdd CMOS out

.subckt safiq_lvl vdd vss in out

* coupling cap, top plate on x for the smaller parasitic
* 100 fF against about 5 fF at x passes 95 % of the vosc swing
xcc x in sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-bias
* 100 kOhm with 100 fF puts the bias pole near 16 MHz, far below the 400 MHz clock
xrf x mid vss sky130_fd_pr__res_high_po w=0.35 l=100

* trip-point inverter
* The feedback holds x at the average of mid (about vdd/2), not at the trip point, so the
* trip point is moved to vdd/2 with pfet/nfet = 2.33. That keeps the rise and fall delays
* within 8 ps of each other at tt, ss and ff for 100 ps input edges.
xmn1 mid x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp1 mid x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* output inverter
* about 6 fF of buffer and divider clock pins, 40 ps rise and 30 ps fall
* (tables/inverter_delay.csv, nearest row 1.8 V, 0.84/1.68 at 5 fF)
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local route from the resistor to the inverters
cwire_mid mid vss 1f

.ends safiq_lvl
