.subckt line_bias vctl vbn vbp vdd vss
* LADDER
* Every tap and tail gate is a fixed fraction of vdd: the low pair's tap at 25.5%, its tail
* gate at 30.9%, the high tail gate at 59.2%, the floor gate at 65.0% and the high tap at 81.5%.
Rl0 vdd high_tap {55.5k*rpas}
Rl1 high_tap floor_gate {49.5k*rpas}
Rl2 floor_gate high_tail {17.4k*rpas}
Rl3 high_tail low_tail {84.9k*rpas}
Rl4 low_tail low_tap {16.2k*rpas}
Rl5 low_tap vss {76.5k*rpas}

* FLOOR
* Fixed leg that holds the starving current below the window.
Nf1 vbp floor_gate floor_mid vss nmos_lvt l=20n nfin=2
Nf2 floor_mid floor_gate vss vss nmos_lvt l=20n nfin=2

* LOW PAIR
* Degenerated PMOS pair that compares vctl with low_tap, so its crossover stays at the lower
* window edge whatever the thresholds do. Its tails are also its limiter, and pmos_rvt tails at
* this gate drive follow the floor leg's current from ss to ff, as the high tails do.
Nlt1 low_a low_tail vdd vdd pmos_rvt l=20n nfin=1
Nlt2 low_b low_tail vdd vdd pmos_rvt l=20n nfin=1
Rls low_a low_b {39k*rpas} $ spreads the low branch's turn-on; set with Rhs for the flattest gain at tt, ss and ff
Nla low_sink vctl low_a vdd pmos_lvt l=20n nfin=4 $ lvt, not slvt, so it stays saturated into low_sink at the tap
Nlb low_out low_tap low_b vdd pmos_lvt l=20n nfin=4

* RECTIFIER
* low_out takes the tap side's current less a copy of the vctl side's, so the branch is off
* below the tap and turns on sharply there at every temperature, where a plain pair's
* exponential tail would leak current below the window at ss.
Nls1 low_sink low_sink vss vss nmos_slvt l=20n nfin=2 $ slvt keeps low_sink below the pair's drain headroom
Nls2 low_out low_sink vss vss nmos_slvt l=20n nfin=2
Nlo1 low_out low_out vss vss nmos_lvt l=20n nfin=3
Nlo2 vbp low_out vss vss nmos_lvt l=20n nfin=2 $ 3:2 sets the low branch's share of the diode current

* HIGH PAIR
* NMOS pair whose vctl side sinks from vbp. It turns on in the upper half of the window and
* goes on above it, so code 0 at the supply is faster than at 75%.
Nht1 high_a high_tail vss vss nmos_lvt l=20n nfin=1 $ lvt tails at 59% of vdd follow the floor leg's current from ss to ff
Nht2 high_b high_tail vss vss nmos_lvt l=20n nfin=1
Rhs high_a high_b {5.8k*rpas} $ set with Rls from DC sweeps of the bias against line delay
Nha vbp vctl high_a vss nmos_rvt l=20n nfin=4 $ rvt holds high_a 0.1 V under vbp at 75% (bias DC sweep, tt, ss, ff)
Nhb vdd high_tap high_b vss nmos_rvt l=20n nfin=4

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
Cw_high_tap high_tap vss {0.15f*wire}
Cw_floor_gate floor_gate vss {0.15f*wire}
Cw_high_tail high_tail vss {0.15f*wire}
Cw_low_tail low_tail vss {0.15f*wire}
Cw_low_tap low_tap vss {0.15f*wire}
Cw_floor_mid floor_mid vss {0.15f*wire}
Cw_low_a low_a vss {0.15f*wire}
Cw_low_b low_b vss {0.15f*wire}
Cw_low_sink low_sink vss {0.15f*wire}
Cw_low_out low_out vss {0.15f*wire}
Cw_high_a high_a vss {0.15f*wire}
Cw_high_b high_b vss {0.15f*wire}
Cw_pd pd vss {0.15f*wire}
Cw_pm pm vss {0.15f*wire}
Cw_nd nd vss {0.15f*wire}
.ends
