.subckt leaf_behavioural_source in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*wire}

* an ideal output stage
Bout out vss V = v(mid) > 0.35 ? 0 : 0.7
.ends
