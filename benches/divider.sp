TSPC divide-by-8 from the reference buffer at 2.0 and 4.0 GHz
.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vd4 vdd_div4 0 {vdd}

* 4 GHZ
V4 src4 0 pulse(0 {vdd} 100p 18p 18p 107p 250p)
R4 src4 ref4 75
Xref4 ref4 p4 n4 clk4 vdd 0 ref_buffer
Cp4 p4 0 1f
Cn4 n4 0 1f
Xdiv4 clk4 out4 vdd_div4 0 tspc_div8
Cl4 out4 0 1f
Xff4 0 vdd out4 0 qn4 DFFHQNx1_ASAP7_75t_R
Xdiv4b clk4 out4b vdd 0 tspc_div8
Cl4b out4b 0 1f
Xff4b 0 vdd out4b 0 qn4b DFFHQNx1_ASAP7_75t_R

* 2 GHZ
V2 src2 0 pulse(0 {vdd} 100p 18p 18p 232p 500p)
R2 src2 ref2 75
Xref2 ref2 p2 n2 clk2 vdd 0 ref_buffer
Cp2 p2 0 1f
Cn2 n2 0 1f
Xdiv2 clk2 out2 vdd 0 tspc_div8
Cl2 out2 0 1f
Xff2 0 vdd out2 0 qn2 DFFHQNx1_ASAP7_75t_R
Xdiv2b clk2 out2b vdd 0 tspc_div8
Cl2b out2b 0 1f
Xff2b 0 vdd out2b 0 qn2b DFFHQNx1_ASAP7_75t_R

* START STATES
* The b copies start with every stage's storage nodes opposite to the plain copies.
.ic v(xdiv4b.q1)=0.7 v(xdiv4b.q2)=0.7 v(xdiv4b.q3)=0.7 v(xdiv4b.y1)=0.7 v(xdiv4b.y2)=0.7 v(xdiv4b.y3)=0.7
.ic v(xdiv2b.q1)=0.7 v(xdiv2b.q2)=0.7 v(xdiv2b.q3)=0.7 v(xdiv2b.y1)=0.7 v(xdiv2b.y2)=0.7 v(xdiv2b.y3)=0.7

.tran 0.5p 17n uic
.meas tran finished find v(vdd) at=16.9n

* 4 GHZ PERIODS
.meas tran a1 when v(out4)='vdd/2' rise=1 td=3n
.meas tran a2 when v(out4)='vdd/2' rise=2 td=3n
.meas tran a3 when v(out4)='vdd/2' rise=3 td=3n
.meas tran af1 when v(out4)='vdd/2' fall=1 td=3n
.meas tran af2 when v(out4)='vdd/2' fall=2 td=3n
.meas tran b1 when v(out4b)='vdd/2' rise=1 td=3n
.meas tran b2 when v(out4b)='vdd/2' rise=2 td=3n
.meas tran b3 when v(out4b)='vdd/2' rise=3 td=3n
.meas tran period4_ps param='(a3-a1)/2*1e12'
.meas tran duty4_pct param='100*((af1>a1 ? af1 : af2)-a1)/(a2-a1)'
.meas tran err4_ps param='max(max(abs(a2-a1-2n),abs(a3-a2-2n)),max(abs(b2-b1-2n),abs(b3-b2-2n)))*1e12'

* 2 GHZ PERIODS
.meas tran c1 when v(out2)='vdd/2' rise=1 td=4n
.meas tran c2 when v(out2)='vdd/2' rise=2 td=4n
.meas tran c3 when v(out2)='vdd/2' rise=3 td=4n
.meas tran cf1 when v(out2)='vdd/2' fall=1 td=4n
.meas tran cf2 when v(out2)='vdd/2' fall=2 td=4n
.meas tran d1 when v(out2b)='vdd/2' rise=1 td=4n
.meas tran d2 when v(out2b)='vdd/2' rise=2 td=4n
.meas tran d3 when v(out2b)='vdd/2' rise=3 td=4n
.meas tran period2_ps param='(c3-c1)/2*1e12'
.meas tran duty2_pct param='100*((cf1>c1 ? cf1 : cf2)-c1)/(c2-c1)'
.meas tran err2_ps param='max(max(abs(c2-c1-4n),abs(c3-c2-4n)),max(abs(d2-d1-4n),abs(d3-d2-4n)))*1e12'

* LOW LEVEL AND HIGH LEVEL
.meas tran low4 min v(out4) from=5n to=16n
.meas tran high4 max v(out4) from=5n to=16n
.meas tran low2 min v(out2) from=5n to=16n
.meas tran high2 max v(out2) from=5n to=16n

* VERDICT
.meas tran div_ok param='(err4_ps<1 && err2_ps<1 && low4<0.1*vdd && low2<0.1*vdd && high4>0.9*vdd && high2>0.9*vdd) ? 1 : 0'

* POWER AT 4 GHZ
.meas tran idiv avg i(Vd4) from=8n to=16n
.meas tran div_power_mw param='-idiv*vdd*1e3'
.end
