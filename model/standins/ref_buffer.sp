.subckt ref_buffer ref ref_p ref_n ref_clk vdd vss
Bp ref_p vss V = v(vdd)/2*(1+tanh((v(ref)-v(vdd)/2)*30))
Bn ref_n vss V = v(vdd)/2*(1-tanh((v(ref)-v(vdd)/2)*30))
Bc ref_clk vss V = v(vdd)/2*(1+tanh((v(ref)-v(vdd)/2)*30))
.ends
