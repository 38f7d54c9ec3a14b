.subckt tspc_div8 clk out vdd vss
* STAGE 1
* Single fins throughout, since each stage only loads the next. Low threshold keeps stage 1 toggling at 4 GHz at ss.
Np1a u1 q1 vdd vdd pmos_lvt l=20n nfin=1
Np1b x1 clk u1 vdd pmos_lvt l=20n nfin=1
Nn1a x1 q1 vss vss nmos_lvt l=20n nfin=1
Np1c y1 clk vdd vdd pmos_lvt l=20n nfin=1
Nn1b y1 x1 v1 vss nmos_lvt l=20n nfin=1
Nn1c v1 clk vss vss nmos_lvt l=20n nfin=1
Np1d q1 y1 vdd vdd pmos_lvt l=20n nfin=1
Nn1d q1 clk w1 vss nmos_lvt l=20n nfin=1
Nn1e w1 y1 vss vss nmos_lvt l=20n nfin=1

* STAGE 2
Np2a u2 q2 vdd vdd pmos_lvt l=20n nfin=1
Np2b x2 q1 u2 vdd pmos_lvt l=20n nfin=1
Nn2a x2 q2 vss vss nmos_lvt l=20n nfin=1
Np2c y2 q1 vdd vdd pmos_lvt l=20n nfin=1
Nn2b y2 x2 v2 vss nmos_lvt l=20n nfin=1
Nn2c v2 q1 vss vss nmos_lvt l=20n nfin=1
Np2d q2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nn2d q2 q1 w2 vss nmos_lvt l=20n nfin=1
Nn2e w2 y2 vss vss nmos_lvt l=20n nfin=1

* STAGE 3
Np3a u3 q3 vdd vdd pmos_lvt l=20n nfin=1
Np3b x3 q2 u3 vdd pmos_lvt l=20n nfin=1
Nn3a x3 q3 vss vss nmos_lvt l=20n nfin=1
Np3c y3 q2 vdd vdd pmos_lvt l=20n nfin=1
Nn3b y3 x3 v3 vss nmos_lvt l=20n nfin=1
Nn3c v3 q2 vss vss nmos_lvt l=20n nfin=1
Np3d q3 y3 vdd vdd pmos_lvt l=20n nfin=1
Nn3d q3 q2 w3 vss nmos_lvt l=20n nfin=1
Nn3e w3 y3 vss vss nmos_lvt l=20n nfin=1

* OUTPUT DRIVER
* Two fins drive the window comparator's clock, the logic's clock pin and their wire, which the
* divider bench stands in for with 1 fF and a kit flip-flop's clock pin.
Npo out q3 vdd vdd pmos_lvt l=20n nfin=2
Nno out q3 vss vss nmos_lvt l=20n nfin=2

* WIRE
Cw_u1 u1 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_v1 v1 vss {0.15f*wire}
Cw_w1 w1 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_v2 v2 vss {0.15f*wire}
Cw_w2 w2 vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_y3 y3 vss {0.15f*wire}
Cw_v3 v3 vss {0.15f*wire}
Cw_w3 w3 vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
.ends
