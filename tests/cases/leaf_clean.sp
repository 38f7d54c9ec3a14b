* buffered flip-flop
.subckt clean_leaf d clk q vdd vss
Np1 clkb clk vdd vdd pmos_lvt
+ l=20n nfin=2 $ continued sizes
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=1
X1 vss vdd clkb d qn DFFHQNx1_ASAP7_75t_R
X2 vss vdd qn q INVx1_ASAP7_75t_SL ; kit inverter

* LOADS
Cload q vss {1.5f*cpas}
Rbias clkb vss {10k*rpas}
Cw_clkb clkb vss {0.15f*wire}
Cw_qn qn vss {0.15f * wire}
.ends
