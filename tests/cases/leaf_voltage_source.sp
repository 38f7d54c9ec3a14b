* a bias held by an ideal source
.subckt leaf_voltage_source in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vbias vss nmos_lvt l=20n nfin=2
Cw_vbias vbias vss {0.15f*wire}

* BIAS
Vbias vbias
+ vss
+ 0.1
.ends
