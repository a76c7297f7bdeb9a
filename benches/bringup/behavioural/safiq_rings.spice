* Behavioural quadrature oscillator for bring-up only: 600 MHz at 1.0 V, 700 MHz/V
.subckt safiq_rings vosc vss a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vbn_e vbp_e vbn_l vbp_l vbn_fb vbp_fb
.param free_hz=600e6 gain_hz_per_v=700e6 rest_v=1.0
bphase vss phase i = (time > 0) * 1e-9 * 2 * pi * ({free_hz} + {gain_hz_per_v} * (v(vosc) - {rest_v}))
cphase phase vss 1n ic=0
rphase phase vss 1e15
ba0 a0i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase))))
ba1 a1i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 240*pi/180)))
ba2 a2i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 120*pi/180)))
bb0 b0i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 90*pi/180)))
bb1 b1i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 330*pi/180)))
bb2 b2i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 210*pi/180)))
bc0 c0i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 180*pi/180)))
bc1 c1i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 60*pi/180)))
bc2 c2i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 300*pi/180)))
bd0 d0i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 270*pi/180)))
bd1 d1i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 150*pi/180)))
bd2 d2i vss v = v(vosc) * 0.5 * (1 + tanh(4 * sin(v(phase) - 30*pi/180)))
ra0 a0i a0 100
ra1 a1i a1 100
ra2 a2i a2 100
rb0 b0i b0 100
rb1 b1i b1 100
rb2 b2i b2 100
rc0 c0i c0 100
rc1 c1i c1 100
rc2 c2i c2 100
rd0 d0i d0 100
rd1 d1i d1 100
rd2 d2i d2 100
bsupply vosc vss i = 2m
.ends safiq_rings
