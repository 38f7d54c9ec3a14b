.subckt ref_buffer ref ref_p ref_n ref_clk vdd vss
* RECEIVER
Np0 r ref vdd vdd pmos_lvt l=20n nfin=5 $ 5:4 puts the trip point at mid-rail for 15 to 20 ps input edges
Nn0 r ref vss vss nmos_lvt l=20n nfin=4

* TRUE PATH
* The always-on pass gate stands in for one inverter delay, so both outputs are two stages from r.
Npg r vss b vdd pmos_rvt l=20n nfin=1 $ regular threshold, since a low-threshold gate ran 2 ps ahead
Nng r vdd b vss nmos_rvt l=20n nfin=1
Np1 ref_p b vdd vdd pmos_lvt l=20n nfin=2 $ about 1 fF: the line's 8+6-fin input (0.8 fF) and its wire
Nn1 ref_p b vss vss nmos_lvt l=20n nfin=2
Nd1 vss b vss vss nmos_lvt l=20n nfin=1 $ gate load trims the pass gate path by about 1 ps
Nd2 vdd b vdd vdd pmos_lvt l=20n nfin=1

* COMPLEMENT PATH
Np2 a r vdd vdd pmos_lvt l=20n nfin=1
Nn2 a r vss vss nmos_lvt l=20n nfin=1
Np3 ref_n a vdd vdd pmos_lvt l=20n nfin=2
Nn3 ref_n a vss vss nmos_lvt l=20n nfin=2

* DIVIDER CLOCK
Np4 ref_clk r vdd vdd pmos_lvt l=20n nfin=1 $ four single-fin clock gates of the divider
Nn4 ref_clk r vss vss nmos_lvt l=20n nfin=1

* WIRE
Cw_r r vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
.ends
