* the inner net carries no wire load
.subckt leaf_unloaded_net in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
.ends
