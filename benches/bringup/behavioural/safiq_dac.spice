* Behavioural phase DAC for bring-up only (bias voltages only)
.subckt safiq_dac vdd vosc vss idac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb
vidac idac vss 0.6
vbn_e vbn_e vss 0.5
vbn_l vbn_l vss 0.5
vbn_fb vbn_fb vss 0.5
bbp_e vbp_e vss v = v(vosc) - 0.5
bbp_l vbp_l vss v = v(vosc) - 0.5
bbp_fb vbp_fb vss v = v(vosc) - 0.5
.ends safiq_dac
