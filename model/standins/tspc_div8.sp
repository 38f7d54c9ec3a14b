* DIVIDER
.subckt tspc_div8 clk out vdd vss
.model sbridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model sbridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model sdff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=2p fall_delay=2p)
.model sand d_and(rise_delay=6p fall_delay=6p)
.model sor d_or(rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
Ain [clk vss] [dclk zero] sbridge_in
A1 q1_b dclk zero zero q1 q1_b sdff
A2 q2_b q1_b zero zero q2 q2_b sdff
A3 q3_b q2_b zero zero q3 q3_b sdff
Aout [q3] [out] sbridge_out
.ends
