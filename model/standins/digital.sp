* Behavioural stand-ins for the clocked blocks, on XSPICE gates with every
* delay given in picoseconds.

.model sbridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model sbridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model sdff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=2p fall_delay=2p)
.model sand d_and(rise_delay=6p fall_delay=6p)
.model sor d_or(rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)

* PFD
* The up flop stays in reset until the first fb edge after release.
.subckt pfd ref fb pfd_en up dn vdd vss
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

* DIVIDER
.subckt tspc_div8 clk out vdd vss
Ain [clk vss] [dclk zero] sbridge_in
A1 q1_b dclk zero zero q1 q1_b sdff
A2 q2_b q1_b zero zero q2 q2_b sdff
A3 q3_b q2_b zero zero q3 q3_b sdff
Aout [q3] [out] sbridge_out
.ends

* WINDOW COMPARATOR
.subckt window_comparator vctl clk lo hi vdd vss
Blo lo_a vss V = v(vdd)*(v(vctl) < 0.25*v(vdd))
Bhi hi_a vss V = v(vdd)*(v(vctl) > 0.75*v(vdd))
Ain [lo_a hi_a clk vss] [dlo dhi dclk zero] sbridge_in
Alo dlo dclk zero zero qlo qlo_b sdff
Ahi dhi dclk zero zero qhi qhi_b sdff
Aout [qlo qhi] [lo hi] sbridge_out
.ends

* TAP SAMPLER
.subckt tap_sampler clk ph1 ph2 ph3 ph4 q1 q2 q3 q4 vdd vss
Ain [clk ph1 ph2 ph3 ph4 vss] [dclk d1 d2 d3 d4 zero] sbridge_in
A1 d1 dclk zero zero o1 o1_b sdff
A2 d2 dclk zero zero o2 o2_b sdff
A3 d3 dclk zero zero o3 o3_b sdff
A4 d4 dclk zero zero o4 o4_b sdff
Aout [o1 o2 o3 o4] [q1 q2 q3 q4] sbridge_out
.ends
