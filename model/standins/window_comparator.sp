* WINDOW COMPARATOR
.subckt window_comparator vctl clk lo hi vdd vss
.model sbridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model sbridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model sdff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=2p fall_delay=2p)
.model sand d_and(rise_delay=6p fall_delay=6p)
.model sor d_or(rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
Blo lo_a vss V = v(vdd)*(v(vctl) < 0.25*v(vdd))
Bhi hi_a vss V = v(vdd)*(v(vctl) > 0.75*v(vdd))
Ain [lo_a hi_a clk vss] [dlo dhi dclk zero] sbridge_in
Alo dlo dclk zero zero qlo qlo_b sdff
Ahi dhi dclk zero zero qhi qhi_b sdff
Aout [qlo qhi] [lo hi] sbridge_out
.ends
