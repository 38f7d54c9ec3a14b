* Behavioural stand-ins for the analog blocks, used only to bring the loop up
* before the transistor blocks exist. Same names and ports as circuits/.

.subckt ref_buffer ref ref_p ref_n ref_clk vdd vss
Bp ref_p vss V = v(vdd)/2*(1+tanh((v(ref)-v(vdd)/2)*30))
Bn ref_n vss V = v(vdd)/2*(1-tanh((v(ref)-v(vdd)/2)*30))
Bc ref_clk vss V = v(vdd)/2*(1+tanh((v(ref)-v(vdd)/2)*30))
.ends

* DELAY CELL
* A slewing integrator x follows the input at I/C, and a smooth threshold
* restores the edge, so the delay is about C*(vdd/2)/I(vbn, code).
.subckt delay_cell in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss
.param cx=1f i0=7u
Bi vss x I = i0*(0.45+v(vbn)/v(vdd))/(1+0.09*((v(c0)>0.35)+2*(v(c1)>0.35)+4*(v(c2)>0.35)+8*(v(c3)>0.35)))*tanh((v(in_p)-v(x))/0.05)
Cx x vss {cx}
Bo out_p vss V = v(vdd)/2*(1+tanh((v(x)-v(vdd)/2)*40))
Bm out_n vss V = v(vdd)/2*(1-tanh((v(x)-v(vdd)/2)*40))
Bt tap vss V = v(vdd)/2*(1+tanh((v(x)-v(vdd)/2)*40))
.ends

.subckt line_bias vctl vbn vbp vdd vss
Bn vbn vss V = v(vctl)
Bp vbp vss V = v(vdd)-v(vctl)
.ends

.subckt phase_buffer in out vdd vss
Bo o1 vss V = v(vdd)/2*(1+tanh((v(in)-v(vdd)/2)*30))
Ro o1 out 1k
.ends

* CHARGE PUMP
* 3 uA a unit, 7 + icp units, steered by smooth switches.
.subckt charge_pump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss
Bp vss vctl I = 3u*(7+(v(icp0)>0.35)+2*(v(icp1)>0.35)+4*(v(icp2)>0.35)+8*(v(icp3)>0.35))*(0.5+0.5*tanh((v(up)-v(vdd)/2)*40)-0.5-0.5*tanh((v(dn)-v(vdd)/2)*40))
Rpre vctl pre 1k
Bpre pre vss V = v(vdd)*(v(preset)>0.35) + v(vctl)*(v(preset)<=0.35)
.ends
