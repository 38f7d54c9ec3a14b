.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n
Nn out in vss vss nmos_lvt l=20n nfin=1
.ends inv
