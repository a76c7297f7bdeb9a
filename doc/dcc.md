# Duty-cycle corrector

The data-lane clocks reach the serialiser with whatever duty cycle the ring, the mux and the
restorer leave them, and that can be several percent away from 50 % at a corner. `safiq_dcc`
(`spice/safiq_dcc.spice`) sits between a data-lane restorer (`safiq_lvl`) and its buffer
(`safiq_buf`) and pulls the duty cycle back to 50 % with a continuous-time loop.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V core supply |
| in | input | restorer output, full CMOS swing |
| out | output | corrected clock into the buffer's input |

## How it works

The input goes through 8.6 kOhm into node r, which turns its edges into ramps of about 410 ps
(10-90 at tt). A capacitive divider (27 fF from r to x, 37 fF from x to vss) puts about 38 % of the
ramp's swing on node x, whose DC level is vctl, fed through 140 kOhm. A minimum-size inverter
slices x, and a second inverter gives out.

If x sits higher against the slicer's trip point, the rising ramp crosses it sooner and the falling
ramp later, so the high time at out grows. For example, a 40 % input at 400 MHz needs its high time
stretched by 250 ps, and at tt the loop gets there with vctl at 0.99 V, while a 60 % input needs
vctl at 0.76 V. Note that slicing a heavily filtered clock at its own average already gives close
to 50 %, so the loop only has to trim what the finite ramp and the slicer leave.

The loop compares the averages of out and of its complement outb, each taken by 180 kOhm and 100 fF
(18 ns). We use outb from an extra inverter instead of the slicer's output, because the slicer's
output has ramp-shaped edges and its average strays from its duty cycle. The two averages are equal
only at 50 %, whatever the supply. A five-transistor OTA with an lvt PMOS pair integrates the
difference on 1.17 pF into vctl. Its tail is a long PMOS with the gate on vss, about 1 uA, so the
cell needs no bias input. With the OTA's gain of about 44 and 2 vdd of sense swing per unit of duty
cycle, a 0.2 V move of vctl costs about 0.13 % of duty cycle.

Most of the remaining error comes from the buffer after the cell, whose skew the loop does not see.
In a scratch copy of the ff run that read the duty cycle at out instead of at the buffer's output,
40 % in at 600 MHz gave 49.47 % at out against 50.58 % at the buffer's output.

## Why x is divided

x is the only node in the cell that can leave the rails, because it is AC-coupled. With the whole
ramp coupled onto it, x ran from -0.44 to 2.19 V at ff, which put up to 2.33 V on the slicer's gate
oxide. The divider keeps x inside the rails, and the rule is that the coupled swing must stay
below vdd minus the slicer's trip point (about 0.87 V) at every corner.

The worst moment is start-up, not the settled loop. While the input is held low the loop parks x
at the trip point, and the first rising ramp then lifts x by the whole coupled swing. Once the
clock runs, x settles with its average at vctl, so only part of the swing lies above vctl.
That first edge gives the highest x in every case of the bench, which is why x_max_v is nearly the
same in all of them. A clock that starts from a long high input would drop x by the same swing
below the trip point, to about 0.17 V at ff. The bench does not start from a high input.

Dividing the swing costs two things. The slope at x is lower, so the slicer switches more slowly,
and the faster ramp (8.6 kOhm instead of 12.9 kOhm) wins that delay back. A trial with 12.9 kOhm and
a 45 % divider gave 40 to 75 ps more delay than now. Duty cycle is also more sensitive to vctl, so
the integrator cap is 1.17 pF to hold the crossover near 5 MHz at 600 MHz (2.6 MHz at 400 MHz), and
the vctl range needed is smaller (0.70 to 1.06 V at ff), well clear of the OTA's top near 1.3 V.

## Key sizes

| Device | Size | Why |
|---|---|---|
| xrs | high-po 0.35 x 8 um | ramp long enough to correct 40 to 60 % at 400 MHz, short enough to keep the delay down |
| xcc, xcs | MIM 3.5 x 3.5 um, MIM 4.1 x 4.1 um | about 38 % of the ramp reaches x, and r sees about 17 fF |
| xrb | high-po 0.35 x 140 um | bias pole near 16 MHz |
| xmn1, xmp1 | 0.42 / 0.84 um | slicer kept small, because it conducts through the slow ramps |
| xmn2, xmp2 | 0.84 / 1.68 um | drives the buffer pin, outb and the sense resistor |
| xrso, xrsb, xcso, xcsb | high-po 0.35 x 180 um, MIM 7 x 7 um | 18 ns average, about 55 mV of ripple at 400 MHz |
| xmi1, xmi2 | pfet_01v8_lvt 2 / 1 um | gain, and room for vctl up to about 1.3 V |
| xci | MIM 24 x 24 um | loop crossover of a few MHz with a little over 40 degrees of margin |

## Results

The figures come from the `dcc` bench (`benches/dcc.sp`) on the schematic, run with
`signoff sim signoff/safiq.toml dcc --corner tt` (then `ss` and `ff`). The bench drives the cell
through a real source: 100 ps ramps into 1 kOhm and two of the kit's inverters (inv_1, then inv_2),
and loads it with a `safiq_buf` into 25 fF. Duty cycles are read at the buffer's output, as the mean
of the last ten cycles of a 1 us run (600 ns for the 50 % run). Settling is counted from the start of
the run, at the cycle after which every cycle sampled each 5 ns stays within 1 % of the final duty
cycle. The 50 % run at 600 MHz is counted in duty_error_pct and settle_ns along with the four
required cases. x_max_v and x_min_v are taken over each whole run, start-up included, and
x_headroom_mv is vdd minus x_max_v. x must also stay above -0.3 V, which has no row because
x_min_v is far from it.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_error_pct (row dcc_duty, at most 2) | 0.40 | 0.55 | 0.54 |
| Duty cycle out, 400 MHz, 40 / 60 % in (%) | 50.02 / 49.60 | 49.91 / 49.50 | 50.33 / 49.92 |
| Duty cycle out, 600 MHz, 40 / 60 % in (%) | 50.08 / 49.61 | 49.94 / 49.45 | 50.54 / 50.09 |
| Duty cycle out, 600 MHz, 50 % in (%) | 49.86 | 49.70 | 50.35 |
| vctl, lowest to highest (V) | 0.78 to 0.98 | 0.85 to 0.96 | 0.72 to 1.04 |
| settle_ns | 179 | 204 | 154 |
| delay_ps, in to out, rising edge, 600 MHz, 50 % in | 330 | 443 | 237 |
| Same delay with 40 / 60 % in (ps) | 255 / 435 | 366 / 543 | 165 / 349 |
| power_uw, from vdd, 600 MHz | 47.2 | 45.1 | 52.6 |
| drive_power_uw, drawn from the input, 600 MHz | 25.7 | 25.2 | 24.4 |
| ramp_ps, 10-90 at the input resistor, 600 MHz | 410 | 565 | 301 |
| x_min_v to x_max_v, over all cases (V) | 0.37 to 1.55 | 0.46 to 1.54 | 0.27 to 1.57 |
| x_headroom_mv (row dcc_swing, at least 0) | 253 | 169 | 319 |
| ngspice analysis time (s) | 146 | 159 | 161 |

The first bench drove the cell from an ideal pulse source. Through the inverters the input edges
are slower, so the delay is 28 to 47 ps longer, and the duty error and headroom moved by less than
0.03 % and 10 mV.

## Things to know when wiring it in

The cell is not yet placed in `spice/safiq_top.spice`, so the pair, core and loop benches do not
see it.

The correction moves both edges, so the rising edge at out shifts by about half the correction.
With 40 % in at 600 MHz it comes 75 ps earlier than with 50 % in, and with 60 % in about 105 ps
later (tt). In effect the output's edges follow the centre of the input pulse. For the data pair
this means that the rising-edge skew between dat_p and dat_n becomes the mean of the input's
rising-edge and falling-edge skews. The delay also moves by about 210 ps from ff to ss, which the
data lane's phase code must absorb against the clock lane, which has no corrector.

With no clock at the input, the loop settles with the slicer at its trip point and out near
mid-rail, as the restorer does. A scratch operating point at tt with the input held low gave out at
0.88 V and 45 uA from the cell's supply, and the buffer conducts as well. The divider carries no DC
current, so it does not change that operating point.

xcc and xcs should be drawn side by side so that their ratio tracks, and the extracted ratio should
be checked against the 38 % above. The start-up headroom is smallest at ss (166 mV). Extra
capacitance between r and x lowers it, and extra capacitance from x to vss raises it.
