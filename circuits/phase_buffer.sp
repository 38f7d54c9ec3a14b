.subckt phase_buffer in out vdd vss
* INPUT STAGE
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ two fins keep the tap inverter load small
Nn1 mid in vss vss nmos_lvt l=20n nfin=2

* OUTPUT STAGE
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10 $ about 11 fF of load at 4 GHz
Nn2 out mid vss vss nmos_lvt l=20n nfin=10

* WIRE
Cw_mid mid vss {0.15f*wire}
.ends
