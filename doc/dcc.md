# Pair restorer and duty corrector

Each lane's two mux outputs come up from vosc to vdd through one pair restorer, `safiq_pair_lvl`,
so that both output edges are made from the crossings of the lane's P and N inputs. The skew of the
tap pair and of the two mux paths then delays both outputs alike, and what is left of the pair's
error is the restored pair's duty error and the mean-delay mismatch of the two buffers. In the data
lane the corrector, `safiq_dcc`, senses dat_p against dat_n at the pins and moves the restorer's
crossing until their averages agree, which puts the pair at 180 degrees. The clock lane uses the
same restorer with its trims tied. Both lanes' restorers and buffers and the corrector are placed in
`safiq_top`, and every bench that runs the core copies that output path from the top.

| Cell | Ports | Function |
|---|---|---|
| safiq_pair_lvl | vdd vss in_p in_n trim_p trim_n out_p out_n | AC-coupled differential restorer with hysteresis |
| safiq_buf_pair | vdd vss in_p in_n out_p out_n | the lane's two tapered buffers, cross-coupled between their first stages |
| safiq_dcc | vdd vss dat_p dat_n trim_p trim_n | senses the pins and integrates their difference into the trims |

## Pair restorer

in_p and in_n are coupled by 52 fF MIM caps onto xp and xn, which also see 33 fF to vss, so about
55 % of the vosc swing reaches the stage. Each coupled node is biased through 50 kOhm from its trim,
and the difference of the two trims shifts the crossing and with it the pair's duty cycle. An lvt
NMOS pair with a 100 uA tail and diode loads amplifies xp - xn, and two converters turn it into two
rail-to-rail outputs that switch on the same difference. Minimum-length cross-coupled inverters
between out_p and out_n keep them complementary.

During a coarse-step overlap both taps are on, so P = old OR new and N likewise are both high for
240 degrees, and P - N is exactly zero for 60 degrees twice a cycle. A 10 fF cap from each output
back to its own coupled node gives about 0.18 V of hysteresis, so the stage holds its state through
that zero difference and both edges follow the later tap. We tried cross-coupled loads in the first
stage for the hysteresis instead. They gave the same 0.18 V but 700 ps of delay.

The restorer draws 210 uA at tt, and a lane with its buffers takes 670 uW at 600 MHz.

## Corrector

Two RC sections a pin average dat_p and dat_n. A regular NMOS pair (5/2 um) with a PMOS mirror
(12/3 um), about 1.4 uA a side, integrates their difference, with a zero (35 kOhm and 0.6 pF) that
keeps the loop from ringing at 600 MHz and creeping at 400 MHz. Its output steers a tail between a
resistor to trim_p and a matched dump branch, so trim_p - trim_n stays within about +/-0.12 V at
tt and trim_n, a 0.45 vdd divider, carries no signal current. trim_n is also the clock lane's tied
trim.

The corrector's offset is what remains of the pair error, at about 0.1 degree a millivolt. With the
kit's Pelgrom coefficients (3.36 mV um for nfet_01v8, 5.86 mV um for pfet_01v8) the input pair
gives 1.57 mV sigma and the mirror 1.42 mV, or 1.01 mV referred to the input, 1.87 mV in all, about
0.19 degree. Its DC gain of about 149 moves the residual by 0.075 degree a 100 mV of trim at tt.

## Results

`benches/pair_lvl.sp` drives the restorer from two copies of the mux output stage on vosc (1.05 and
1.25 V, 400 and 600 MHz), with P at 51 % and N at 49 % duty and N 8 degrees late. At 400 ns the duty
errors reverse, as at a code change, and at 720 ns the inputs go through a 12-cycle OR overlap into
a tap pair 60 degrees later. `benches/dcc.sp` runs the corrector closed with both pins at 40 and
60 % mean duty, P and N 2 % apart. Figures from `signoff sim signoff/safiq.toml pair_lvl dcc` on the
schematic, nominal devices:

| Figure | tt | ss | ff |
|---|---|---|---|
| Pair error, corrector open (deg) | 1.82 to 2.73 | 1.27 to 2.23 | 1.63 to 2.68 |
| Pair error, corrector closed (deg, row pair_closed, at most 0.3) | 0.13 | 0.07 | 0.20 |
| Settling after a code change (ns) | 53 to 104 | 63 to 144 | 53 to 94 |
| Trim used (mV) | -57 to +43 | -30 to +15 | -106 to +97 |
| Delay from the input crossing to the pins (ps) | 404 to 428 | 556 to 595 | 302 to 313 |
| Lost, extra or short edges through the overlap (row pair_overlap_edges) | 0 | 0 | 0 |
| Duty error at the pins, 40 to 60 % in (%, row dcc_duty) | 0.21 | 0.11 | 0.14 |
| Coupled nodes below vdd (mV, row dcc_swing) | 257 | 161 | 330 |

Mismatch first ran in scratch decks at tt (30 to 40 seeds, outside the sign-off). The
corrector's offset came out at 2.03 mV sigma. The buffers' mean-delay mismatch, which the corrector
cannot see, is 0.16 degree sigma with the cross-coupling (0.57 without), and with the restorer
0.23 degree, so the residual is about 0.30 degree sigma plus up to 0.2 degree systematic. The
restorer's own duty spread is 3.8 to 4.9 degrees sigma open loop at 600 MHz, while at 400 MHz and
vosc 1.25 V the trim covers only about +/-6 degrees (and at ss the integrator saturates near
-94 and +82 mV), so a sample beyond about 1.5 sigma can run the trim to its limit there. In the top, the pair
bench's 20 samples at tt held -14.8 to +10.8 degrees at their worst codes, and four of them ran the
trim (about +110 mV, 9.6 degrees) to its limit. A wider trim moved the core bench's codes at ss past
the INL limit, so the trim stays as it is (Design failures, "Corrector trim short of the restorer's
spread"). The pair bench prints the trim and whether it sits at its limit in every sample
(`doc/pair_sigma.md`).
