* Behavioural three-state detector for bring-up only
.subckt safiq_pfd vdd vss ref fb up upb dn dnb
aref [ref fb] [dref dfb] to_digital
ahigh high_out constant
aup high_out dref vnull reset_del dup dupb flop
adn high_out dfb vnull reset_del ddn ddnb flop
aand [dup ddn] reset and2
adel reset reset_del buffer
aout [dup dupb ddn ddnb] [up upb dn dnb] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model constant d_pullup(load=1e-15)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=50p fall_delay=50p)
.model buffer d_buffer(rise_delay=150p fall_delay=50p)
avnull vnull zero_source
.model zero_source d_pulldown(load=1e-15)
.ends safiq_pfd
