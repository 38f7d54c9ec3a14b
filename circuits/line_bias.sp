.subckt line_bias vctl vbn vbp vdd vss
* REFERENCE
Rr1 vdd vref {110k*rpas} $ 2.2 uA divider, vref at 0.65 vdd
Rr2 vref vss {200k*rpas}

* FLOOR
* Fixed leg that holds the starving current below the window, so the delay gain falls to zero there.
Nf1 vbp vref f1 vss nmos_lvt l=20n nfin=2
Nf2 f1 vref vss vss nmos_lvt l=20n nfin=2

* LOW BRANCH
* slvt transconductor with 15.4k degeneration carries the lower half of the window.
* Its limiter stack, gated from vref, clamps it near mid window.
Nla1 vbp vref la1 vss nmos_lvt l=20n nfin=1
Nla2 la1 vref ya vss nmos_lvt l=20n nfin=1
Nta ya vctl ta vss nmos_slvt l=20n nfin=2
Rta ta vss {15.4k*rpas}

* HIGH BRANCH
* rvt transconductor that turns on in the upper half of the window and saturates above it.
* It has no limiter, so the gain goes on above 75% at up to 0.85 of its in-window maximum and
* code 0 at the supply is 8 to 9% faster than at 75%, which keeps the start-up delay short.
Ntb vbp vctl tb vss nmos_rvt l=20n nfin=1
Rtb tb vss {4.9k*rpas}

* PMOS DIODE
* Stacked 7-fin diode. A cell's single-device starving legs of 3 + 5 fins carry about 2.4 times
* this branch's current (2.5 times in the p legs and 2.3 in the n legs at mid window, tt).
Npd1 pd vbp vdd vdd pmos_lvt l=20n nfin=7
Npd2 vbp vbp pd vdd pmos_lvt l=20n nfin=7

* MIRROR TO NMOS DIODE
Npm1 pm vbp vdd vdd pmos_lvt l=20n nfin=7
Npm2 vbn vbp pm vdd pmos_lvt l=20n nfin=7
Nnd2 vbn vbn nd vss nmos_lvt l=20n nfin=7 $ same stack as the PMOS diode, so vbn sets the same leg current
Nnd1 nd vbn vss vss nmos_lvt l=20n nfin=7

* WIRE
Cw_vref vref vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_la1 la1 vss {0.15f*wire}
Cw_ya ya vss {0.15f*wire}
Cw_ta ta vss {0.15f*wire}
Cw_tb tb vss {0.15f*wire}
Cw_pd pd vss {0.15f*wire}
Cw_pm pm vss {0.15f*wire}
Cw_nd nd vss {0.15f*wire}
.ends
