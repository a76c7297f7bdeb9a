* SAFIQ reference current and pump current select

.subckt safiq_bias vdd vss en icp0 icp1 icp idac

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vdd divider, vref = 0.162 vdd
* The ratio is set by lengths only, so it holds over the res corners. About 3.6 uA at tt.
* vref follows vdd, so Icp R1 moves with the supply, -5 % at 1.71 V and +5 % at 1.89 V.
xdivsw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdiv1 vtop div1 vss sky130_fd_pr__res_high_po w=0.35 l=140
xrdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=140
xrdiv3 div2 vref vss sky130_fd_pr__res_high_po w=0.35 l=140
xrdiv4 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=81.2
* divider to OTA
cwire_vref vref vss 5f

* buffer OTA, pmos pair for the 0.29 V input
* Tail gate sits on enb, so the OTA runs whenever en is high and there is no zero-current state.
* Its current also slews the follower gate from zero at power-up. 4 uA brings Icp within 5 % in
* 85 ns at ss, where the first 1.2 uA tail took 340 ns.
xtail tail enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak inversion at 1 uA, L = 1 for offset
xinp mirr vref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinm gate vsrc tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long L load, gain and offset
xldm mirr mirr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldo gate mirr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 pF dominant pole, 13 % overshoot on a supply step at ff
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xgoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* V/R reference, 12 units of the loop-filter resistor
* 12.7 uA (4 Iu) at tt.
xfol pbias gate vsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref1 vsrc r1 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref10 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref11 r10 r11 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrref12 r11 vss vss sky130_fd_pr__res_high_po w=1.41 l=7

* pmos turn-around
* long L, vds 0.9 V on both sides
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror, unit w=0.5 l=4 carries Iu/2
* 8 units, L = 4 for matching
xnd ndiode nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* copies the output switch drop
xndsw nbias vdd ndiode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* icp outputs, Icp/4 = Iu x {2.5 3.5 5 7}
* Segments of 5, 2, 5 and 2 units. D needs both bits, so it gets two series switches.
* 5 units, always on
xsega sa nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5
xswa icp en sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units on icp0
xsegb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xswb icp icp0 sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 units on icp1
xsegc sc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5
xswc icp icp1 sc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units on icp1 and icp0
xsegd sd nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xswd1 sd1 icp0 sd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswd2 icp icp1 sd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* route to the pump
cwire_icp icp vss 20f

* phase DAC reference, 10 uA
* 6 units, each 7 % wide of the pump unit so that 6 give 10 uA instead of 9.4
xsegi si nbias vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.155 as=0.155 pd=1.65 ps=1.65 m=6
xswi idac en si vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* route to the DAC
cwire_idac idac vss 20f

.ends safiq_bias
