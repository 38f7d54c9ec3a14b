* PFD
* The up flop stays in reset until the first fb edge after release.
.subckt pfd ref fb pfd_en up dn vdd vss
.model sbridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model sbridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model sdff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=2p fall_delay=2p)
.model sand d_and(rise_delay=6p fall_delay=6p)
.model sor d_or(rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
Ain [ref fb pfd_en vdd vss] [dref dfb den one zero] sbridge_in
Aoff den off sinv
Aseen one dfb zero off seen seen_b sdff
Aup one dref zero rst_up dup dup_b sdff
Adn one dfb zero rst_dn ddn ddn_b sdff
Arst [dup ddn] rst sand
Arup [rst off seen_b] rst_up sor
Ardn [rst off] rst_dn sor
Aout [dup ddn] [up dn] sbridge_out
.ends
