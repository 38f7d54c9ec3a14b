.subckt leaf_own_instance in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Xbuf mid out vdd vss phase_buffer
Cw_mid mid vss {0.15f*wire}
.ends
