.subckt leaf_finfet_width in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20n w=54n
Nn1 out in vss vss nmos_lvt l=20n nfin=2
.ends
