* a kit inverter scaled by m=
.subckt leaf_multiplier in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*wire}
X1 vss vdd mid out INVx1_ASAP7_75t_R m=2
.ends
