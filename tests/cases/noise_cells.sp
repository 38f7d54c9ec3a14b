* a starved stage and its parent, for the node mapping
.subckt stage in out vb vdd vss
Nleg src vb vss vss nmos_lvt l=20n nfin=3 $ starving leg
Npu out in vdd vdd pmos_lvt l=20n nfin=2
Npd out in src vss nmos_lvt
+ l=20n nfin=2
Cw_src src vss {0.15f*wire}
.ends
.subckt chain a z vb vdd vss
Xfirst a mid vb vdd vss stage
Xsecond mid z vb vdd vss stage
.ends
