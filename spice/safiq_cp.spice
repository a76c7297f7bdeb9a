* SAFIQ current-steered charge pump

.subckt safiq_cp vdd vss en icp up upb dn dnb vctrl

* loop release
* en only opens the paths into vctrl. Sources, sink and the dump amplifier keep running, so the pump
* joins the loop already balanced instead of spending 100 ns re-acquiring with net up current.
* The release switches follow en two and three inverters late, after the hold switches below have
* opened, so that vctrl and dump are never joined through them while the switches inject charge.
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/4 um, each drives about 60 um of switch gate
xlaten en_late enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatep en_late enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatebn enb_late en_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatebp enb_late en_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, 1 to 4 from the icp diode
* 0.4 uA/um at Icp/4 = 16 uA, vsg 0.52 and vdsat 0.14 from tables/pfet_01v8_lvt_gmid.csv, headroom at vctrl = vdd - 0.2
xpd icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpu su icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4

* down sink
* The gate is not a mirror diode. The error amplifier below sets it so that the sink matches the source.
* 1 uA/um at 16 uA, vgs 0.68 and vdsat 0.12 from tables/nfet_01v8_gmid.csv, saturated at vctrl = 0.3 V
xnu sd nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4

* steering switches
* Equal gate area on all four, so up, upb, dn and dnb carry the same load. The detector overlaps
* each pair, so sd and su hold still while the current moves between vctrl and dump.
* 3 um: at 10 um the nfet channel charge alone was several fC, against 1 fC for 30 ps at the lowest
* Icp, and 5 um left 0.9 fC at the window top. The pfet then drops 80 mV at vdd - 0.2 V and 89 uA.
xsu1 su upb up_out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2 su up dump_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd1 dn_out dn sd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd2 dump_dn dnb sd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* release switches, static while the loop runs
* Transmission gates, because a lone pfet is off at vctrl = 0.3 V and a lone nfet at vdd - 0.2 V.
* nfet 10 um and pfet 20 um, under 20 mV each at 89 uA over the window
xeu_p up_out enb_late vctrl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xeu_n up_out en_late vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xed_n vctrl en_late dn_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xed_p vctrl enb_late dn_out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* dummies for the release switches' channel charge
* The release pfets draw about 30 fC from vctrl at the window top as they turn on, and the nfets as
* much at the bottom, which stepped vctrl by 4 mV. Dummies of the same total width with source and
* drain on vctrl and the opposite gate give that charge back.
xdummy_p vctrl en_late vctrl vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdummy_n vctrl enb_late vctrl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* copies of the release switches on the dump side
* The source sits at the edge of saturation at the window top, so both paths must drop the same
* voltage or the current changes when it is steered. Same sizes as the release switches, and always
* on, so that the currents keep their path into dump while the pump is held.
xmu_p dump_up vss dump vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmu_n dump_up vdd dump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd_n dump vdd dump_dn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd_p dump vss dump_dn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold switches, closed while en is low
* The detector keeps pulsing while the pump is held, and the vctrl-side switches then steer into
* up_out and dn_out. These switches take that current on to dump, so the sink and the amplifier
* stay balanced and up_out and dn_out stay within a few mV of vctrl. They carry current only during
* the pulses, so 4/2 um is enough, and 10/5 um left twice the charge on vctrl at release.
xhu_p up_out en dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhu_n up_out enb dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd_n dump enb dn_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd_p dump en dn_out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump node
* Between pulses both currents meet here. Holding dump at vctrl with no net current forces up = down at
* the voltage where they are used, so dump is itself the replica branch and no separate one is needed.
* Because of that the pump has no dc state with up or dn held on: the amplifier then drives nbias to a
* rail. Up and down currents must be measured with short pulses, as in the pump bench.
* While both switches of a pair overlap, vctrl and dump are joined through two switches, so any
* offset of dump against vctrl turns into charge. Keep the amplifier offset within a few mV.
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error amplifier, dump against vctrl, current out on nbias
* Complementary pairs cover vctrl 0.3 V to vdd - 0.2 V. Both pair currents are folded so that nbias
* gets only the difference.

* tails, Icp/8 each
* 1/2 of a source unit, so that nbias slews at about 5 mV/ns after power-up
xpt ptail icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm ntb icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xntb ntb ntb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt ntail ntb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos pair, live above about 0.75 V
* 0.5 uA/um, gm/ID 16 from tables/nfet_01v8_gmid.csv
xna pa dump ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb pb vctrl ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos pair, live below about 1 V
* 1 uA/um so that vsg is near 0.6 V and ptail clears the fold diodes at vctrl = 0.3 V
xpa r vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb q dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding mirrors
* pa carries na + pa and sources it into nbias, q carries nb + pb and sinks it from nbias
* L = 4: the outputs sit 0.6 V away from their diodes, and at L = 1 that mismatch left dump
* 17 mV under vctrl at vctrl = 0.3 V. L = 4 gives under 4 mV at every corner and code.
xpad pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpao nbias pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbo q pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqd q q vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqo nbias q vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd r r vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xro pa r vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller capacitor across the sink, nbias to dump
* About 3 pF. The longer mirrors add poles, and with 1 pF a 20 mV step on vctrl overshot by 60 % at ff.
xcc dump nbias sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=3

.ends safiq_cp
