TSPC divide-by-8 from the reference buffer at 2.0 and 4.0 GHz
* KLU, as in the sampler bench, takes 16 to 21% less CPU time with the same figures.
.option method=trap klu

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

* PARENT WIRE
Cw_p4 p4 0 {0.15f*wire}
Cw_n4 n4 0 {0.15f*wire}
Cw_clk4 clk4 0 {0.15f*wire}
Cw_out4 out4 0 {0.15f*wire}
Cw_out4b out4b 0 {0.15f*wire}
Cw_p2 p2 0 {0.15f*wire}
Cw_n2 n2 0 {0.15f*wire}
Cw_clk2 clk2 0 {0.15f*wire}
Cw_out2 out2 0 {0.15f*wire}
Cw_out2b out2b 0 {0.15f*wire}

* START STATES
* The b copies start with every stage's storage nodes opposite to the plain copies.
.ic v(xdiv4b.q1)=0.7 v(xdiv4b.q2)=0.7 v(xdiv4b.q3)=0.7 v(xdiv4b.y1)=0.7 v(xdiv4b.y2)=0.7 v(xdiv4b.y3)=0.7
.ic v(xdiv2b.q1)=0.7 v(xdiv2b.q2)=0.7 v(xdiv2b.q3)=0.7 v(xdiv2b.y1)=0.7 v(xdiv2b.y2)=0.7 v(xdiv2b.y3)=0.7

.tran 1p 12.6n uic
.meas tran finished find v(vdd) at=12.5n

* OUTPUT PERIODS
* A copy's first output edge still carries the start from zero, and where it falls depends on the
* corner. Two whole output periods are timed from the first edge after 2.5 ns, by which every copy
* has toggled once: crossings 1, 3 and 5 are edges of one sense.
.meas tran a1 when v(out4)='vdd/2' cross=1 td=2.5n
.meas tran a2 when v(out4)='vdd/2' cross=3 td=2.5n
.meas tran a3 when v(out4)='vdd/2' cross=5 td=2.5n
.meas tran ar1 when v(out4)='vdd/2' rise=1 td=2.5n
.meas tran ar2 when v(out4)='vdd/2' rise=2 td=2.5n
.meas tran af1 when v(out4)='vdd/2' fall=1 td=2.5n
.meas tran af2 when v(out4)='vdd/2' fall=2 td=2.5n
.meas tran b1 when v(out4b)='vdd/2' cross=1 td=2.5n
.meas tran b2 when v(out4b)='vdd/2' cross=3 td=2.5n
.meas tran b3 when v(out4b)='vdd/2' cross=5 td=2.5n
.meas tran period4_ps param='(a3-a1)/2*1e12'
.meas tran duty4_pct param='100*((af1>ar1 ? af1 : af2)-ar1)/(ar2-ar1)'
.meas tran err4_ps param='max(max(abs(a2-a1-2n),abs(a3-a2-2n)),max(abs(b2-b1-2n),abs(b3-b2-2n)))*1e12'

.meas tran c1 when v(out2)='vdd/2' cross=1 td=2.5n
.meas tran c2 when v(out2)='vdd/2' cross=3 td=2.5n
.meas tran c3 when v(out2)='vdd/2' cross=5 td=2.5n
.meas tran cr1 when v(out2)='vdd/2' rise=1 td=2.5n
.meas tran cr2 when v(out2)='vdd/2' rise=2 td=2.5n
.meas tran cf1 when v(out2)='vdd/2' fall=1 td=2.5n
.meas tran cf2 when v(out2)='vdd/2' fall=2 td=2.5n
.meas tran d1 when v(out2b)='vdd/2' cross=1 td=2.5n
.meas tran d2 when v(out2b)='vdd/2' cross=3 td=2.5n
.meas tran d3 when v(out2b)='vdd/2' cross=5 td=2.5n
.meas tran period2_ps param='(c3-c1)/2*1e12'
.meas tran duty2_pct param='100*((cf1>cr1 ? cf1 : cf2)-cr1)/(cr2-cr1)'
.meas tran err2_ps param='max(max(abs(c2-c1-4n),abs(c3-c2-4n)),max(abs(d2-d1-4n),abs(d3-d2-4n)))*1e12'

* LOW LEVEL AND HIGH LEVEL
* The window holds every copy's whole low and high phases, where a floating stage would droop.
.meas tran low4a min v(out4) from=2.5n to=12.5n
.meas tran high4a max v(out4) from=2.5n to=12.5n
.meas tran low4b min v(out4b) from=2.5n to=12.5n
.meas tran high4b max v(out4b) from=2.5n to=12.5n
.meas tran low2a min v(out2) from=2.5n to=12.5n
.meas tran high2a max v(out2) from=2.5n to=12.5n
.meas tran low2b min v(out2b) from=2.5n to=12.5n
.meas tran high2b max v(out2b) from=2.5n to=12.5n
.meas tran low4 param='max(low4a,low4b)'
.meas tran high4 param='min(high4a,high4b)'
.meas tran low2 param='max(low2a,low2b)'
.meas tran high2 param='min(high2a,high2b)'

* VERDICT
.meas tran div_ok param='(err4_ps<1 && err2_ps<1 && low4<0.1*vdd && low2<0.1*vdd && high4>0.9*vdd && high2>0.9*vdd) ? 1 : 0'

* POWER AT 4 GHZ
.meas tran idiv avg i(Vd4) from=3n to=11n
.meas tran div_power_mw param='-idiv*vdd*1e3'
.end
