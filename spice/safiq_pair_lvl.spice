* safiq_pair_lvl: AC-coupled pair restorer, vosc clock pair in, complementary vdd pair out

.subckt safiq_pair_lvl vdd vss in_p in_n trim_p trim_n out_p out_n

* coupling caps and dividers
* 52 fF in against 33 fF down, 10 fF of feedback and the pair's gate leave about 55 % of the vosc
* swing on xp and xn. At vosc 1.25 V the first edge after a long low input lifts x to about 1.6 V,
* which stays below vdd at ss (row dcc_swing, 160 mV of headroom).
xcp xp in_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn xn in_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdp xp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdn xn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* hysteresis
* Each output kicks its own coupled node by about 0.1 vdd, so the stage switches only when the
* inputs' difference passes about 0.18 V against its last state. That holds the state through the zero
* difference of a coarse-step overlap and is larger than the trim the corrector needs.
xfp xp out_p sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xfn xn out_n sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* bias from the trims
* 50 kOhm with about 100 fF puts the bias pole near 30 MHz, above the corrector's crossover
xrp xp trim_p vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn xn trim_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* tail
* about 50 uA in the reference and twice that in the tail, 210 uA for the cell at tt
xrr vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=18
xmr ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt for the tail's headroom, since the coupled nodes sit at 0.45 vdd
xm1 an xp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 ap xn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
xm3 an an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 ap ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* converters
* each output is pulled up by the side that goes low and down through a mirror of the other side,
* so both outputs switch on the difference of an and ap
xm7 op an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 dp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 dp dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 op dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 on ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 dn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 dn dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 on dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* the second inverter carries the buffer's pin, the feedback cap and the latch
xm15 obp op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 obp op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm17 obn on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 obn on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19 out_p obp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 out_p obp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 out_n obn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 out_n obn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output latch
* Keeps out_p and out_n complementary and ties their edges, since the corrector cannot see a
* mean-delay difference of the two halves. At 0.84/1.68 it brought that difference at the pins
* from 0.67 to 0.23 degree sigma (30 samples at tt, with the buffers); at 0.42/0.84 and L = 0.5
* it was 0.67, and larger output inverters against it made 0.83.
xm23 out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm24 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm25 out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm26 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends safiq_pair_lvl
