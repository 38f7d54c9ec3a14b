.subckt leaf_cap_expression in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vss vss nmos_lvt l=20n nfin=2

* a load that follows its own voltage
Cload out vss {10f*cpas*(1+v(out))}
.ends
