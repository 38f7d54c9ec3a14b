* TAP SAMPLER
.subckt tap_sampler clk ph1 ph2 ph3 ph4 ph5 q1 q2 q3 q4 q5 vdd vss
.model sbridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model sbridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model sdff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=2p fall_delay=2p)
.model sand d_and(rise_delay=6p fall_delay=6p)
.model sor d_or(rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
Ain [clk ph1 ph2 ph3 ph4 ph5 vss] [dclk d1 d2 d3 d4 d5 zero] sbridge_in
A1 d1 dclk zero zero o1 o1_b sdff
A2 d2 dclk zero zero o2 o2_b sdff
A3 d3 dclk zero zero o3 o3_b sdff
A4 d4 dclk zero zero o4 o4_b sdff
A5 d5 dclk zero zero o5 o5_b sdff
Aout [o1 o2 o3 o4 o5] [q1 q2 q3 q4 q5] sbridge_out
.ends
