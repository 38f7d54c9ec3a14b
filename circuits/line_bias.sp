.subckt line_bias vctl vbn vbp vdd vss
* REFERENCE
Rr1 vdd vref {95k*rpas} $ 2.4 uA divider, vref near 2vdd/3; sets the low band edge at 4 GHz
Rr2 vref vss {200k*rpas}

* FLOOR
* Fixed leg that holds the starving current below the window, so the delay gain falls to zero there.
Nf1 vbp vref f1 vss nmos_lvt l=20n nfin=2
Nf2 f1 vref vss vss nmos_lvt l=20n nfin=2

* LOW BRANCH
* slvt transconductor with 19.4k degeneration carries the lower half of the window.
* Its limiter stack, gated from vref, clamps it near mid window.
Nla1 vbp vref la1 vss nmos_lvt l=20n nfin=1
Nla2 la1 vref ya vss nmos_lvt l=20n nfin=1
Nta ya vctl ta vss nmos_slvt l=20n nfin=3
Rta ta vss {19.4k*rpas}

* HIGH BRANCH
* rvt transconductor turns on in the upper half of the window. Its limiter, gated at vdd,
* clamps the current near the upper window edge, so the gain above the window stays below its in-window value.
Nlb1 vbp vdd lb1 vss nmos_lvt l=20n nfin=3
Nlb2 lb1 vdd yb vss nmos_lvt l=20n nfin=3
Ntb yb vctl tb vss nmos_rvt l=20n nfin=1
Rtb tb vss {4k*rpas}

* PMOS DIODE
* Stacked 6-fin diode, the same as a cell's pull-up leg, so the cell current equals this branch.
Npd1 pd vbp vdd vdd pmos_lvt l=20n nfin=6
Npd2 vbp vbp pd vdd pmos_lvt l=20n nfin=6

* MIRROR TO NMOS DIODE
Npm1 pm vbp vdd vdd pmos_lvt l=20n nfin=6
Npm2 vbn vbp pm vdd pmos_lvt l=20n nfin=6
Nnd2 vbn vbn nd vss nmos_lvt l=20n nfin=4 $ same stack as a cell's pull-down leg
Nnd1 nd vbn vss vss nmos_lvt l=20n nfin=4

* WIRE
Cw_vref vref vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_la1 la1 vss {0.15f*wire}
Cw_ya ya vss {0.15f*wire}
Cw_ta ta vss {0.15f*wire}
Cw_lb1 lb1 vss {0.15f*wire}
Cw_yb yb vss {0.15f*wire}
Cw_tb tb vss {0.15f*wire}
Cw_pd pd vss {0.15f*wire}
Cw_pm pm vss {0.15f*wire}
Cw_nd nd vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
.ends
