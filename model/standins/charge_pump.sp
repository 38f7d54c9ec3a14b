* CHARGE PUMP
* 3 uA a unit, 4 + icp units, steered by smooth switches.
.subckt charge_pump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss
Bp vss vctl I = 3u*(4+(v(icp0)>0.35)+2*(v(icp1)>0.35)+4*(v(icp2)>0.35)+8*(v(icp3)>0.35))*(0.5+0.5*tanh((v(up)-v(vdd)/2)*40)-0.5-0.5*tanh((v(dn)-v(vdd)/2)*40))
Rpre vctl pre 1k
Bpre pre vss V = v(vdd)*(v(preset)>0.35) + v(vctl)*(v(preset)<=0.35)
.ends
