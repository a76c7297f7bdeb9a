* Behavioural divide-by-6 for bring-up only (the select pins are ignored)
.subckt safiq_div456 vdd vss clk sel0 sel1 out
aclk [clk] [dclk] to_digital
adiv dclk dout div6
aout [dout] [out] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model div6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=50p fall_delay=50p)
.ends safiq_div456
