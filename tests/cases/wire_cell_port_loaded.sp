* a leaf that also loads its output port
.subckt wire_cell_port_loaded in out vdd vss
Np1 inner in vdd vdd pmos_lvt l=20n nfin=1
Nn1 inner in vss vss nmos_lvt l=20n nfin=1
Np2 out inner vdd vdd pmos_lvt l=20n nfin=2
Nn2 out inner vss vss nmos_lvt l=20n nfin=2
Cw_inner inner vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends
