* DELAY CELL
* A slewing integrator x follows the input at I/C, and a smooth threshold
* restores the edge, so the delay is about C*(vdd/2)/I(vbn, code).
.subckt delay_cell in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss
Bi vss x I = 7u*(0.45+v(vbn)/v(vdd))/(1+0.09*((v(c0)>0.35)+2*(v(c1)>0.35)+4*(v(c2)>0.35)+8*(v(c3)>0.35)))*tanh((v(in_p)-v(x))/0.05)
Cx x vss 1f
Bo out_p vss V = v(vdd)/2*(1+tanh((v(x)-v(vdd)/2)*40))
Bm out_n vss V = v(vdd)/2*(1-tanh((v(x)-v(vdd)/2)*40))
Bt tap vss V = v(vdd)/2*(1+tanh((v(x)-v(vdd)/2)*40))
.ends
