.subckt leaf_long_gate in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vss vss nmos_lvt l=40n nfin=2
.ends
