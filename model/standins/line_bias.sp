.subckt line_bias vctl vbn vbp vdd vss
Bn vbn vss V = v(vctl)
Bp vbp vss V = v(vdd)-v(vctl)
.ends
