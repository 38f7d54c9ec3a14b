.subckt phase_buffer in out vdd vss
Bo o1 vss V = v(vdd)/2*(1+tanh((v(in)-v(vdd)/2)*30))
Ro o1 out 1k
.ends
