* Behavioural divide-by-2 for bring-up only
.subckt safiq_div2 vdd vss clk q qb
aclk [clk] [dclk] to_digital
adiv dclk dq div2
aout [dq] [q] to_analog
binv qb vss v = v(vdd) - v(q)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.ends safiq_div2
