.subckt delay_cell in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss
* CODE COMPLEMENTS
* Each code bit is inverted twice inside the cell, so the global code nets see one 1-fin gate per cell
* and the switches of both halves are driven from one local net.
Nc0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1
Nc0n c0b c0 vss vss nmos_lvt l=20n nfin=1
Nd0p c0d c0b vdd vdd pmos_lvt l=20n nfin=1
Nd0n c0d c0b vss vss nmos_lvt l=20n nfin=1
Nc1p c1b c1 vdd vdd pmos_lvt l=20n nfin=1
Nc1n c1b c1 vss vss nmos_lvt l=20n nfin=1
Nd1p c1d c1b vdd vdd pmos_lvt l=20n nfin=1
Nd1n c1d c1b vss vss nmos_lvt l=20n nfin=1
Nc2p c2b c2 vdd vdd pmos_lvt l=20n nfin=1
Nc2n c2b c2 vss vss nmos_lvt l=20n nfin=1
Nd2p c2d c2b vdd vdd pmos_lvt l=20n nfin=1
Nd2n c2d c2b vss vss nmos_lvt l=20n nfin=1
Nc3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1
Nc3n c3b c3 vss vss nmos_lvt l=20n nfin=1
Nd3p c3d c3b vdd vdd pmos_lvt l=20n nfin=1
Nd3n c3d c3b vss vss nmos_lvt l=20n nfin=1

* HALF A, IN_N TO OUT_P
* Starving devices are stacked pairs because the kit has one gate length (20n).
* Pull-up 6 fins against pull-down 4: a 4-fin NMOS stack carries 1.5 times the current of a 4-fin PMOS stack at 0.42 V drive (tt).
Nap1 ap1 vbp vdd vdd pmos_lvt l=20n nfin=6
Nap2 ap vbp ap1 vdd pmos_lvt l=20n nfin=6
Napi xa in_n ap vdd pmos_lvt l=20n nfin=2
Nani xa in_n an vss nmos_lvt l=20n nfin=2
Nan2 an vbn an1 vss nmos_lvt l=20n nfin=4
Nan1 an1 vbn vss vss nmos_lvt l=20n nfin=4
* Transmission gate with its fixed-bias pair at the rails and a controlled pair on vbn/vbp
Natn xa vdd out_p vss nmos_lvt l=20n nfin=1
Natp xa vss out_p vdd pmos_lvt l=20n nfin=1
Natcn xa vbn out_p vss nmos_lvt l=20n nfin=1
Natcp xa vbp out_p vdd pmos_lvt l=20n nfin=1

* HALF B, IN_P TO OUT_N
Nbp1 bp1 vbp vdd vdd pmos_lvt l=20n nfin=6
Nbp2 bp vbp bp1 vdd pmos_lvt l=20n nfin=6
Nbpi xb in_p bp vdd pmos_lvt l=20n nfin=2
Nbni xb in_p bn vss nmos_lvt l=20n nfin=2
Nbn2 bn vbn bn1 vss nmos_lvt l=20n nfin=4
Nbn1 bn1 vbn vss vss nmos_lvt l=20n nfin=4
Nbtn xb vdd out_n vss nmos_lvt l=20n nfin=1
Nbtp xb vss out_n vdd pmos_lvt l=20n nfin=1
Nbtcn xb vbn out_n vss nmos_lvt l=20n nfin=1
Nbtcp xb vbp out_n vdd pmos_lvt l=20n nfin=1

* CROSS COUPLING
* Starved 1-fin stacks, about a quarter of the main legs, so the pair can't latch against the drivers.
Nkap1 kap1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkap2 kap vbp kap1 vdd pmos_lvt l=20n nfin=1
Nkapi out_p out_n kap vdd pmos_lvt l=20n nfin=1
Nkani out_p out_n kan vss nmos_lvt l=20n nfin=1
Nkan2 kan vbn kan1 vss nmos_lvt l=20n nfin=1
Nkan1 kan1 vbn vss vss nmos_lvt l=20n nfin=1
Nkbp1 kbp1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkbp2 kbp vbp kbp1 vdd pmos_lvt l=20n nfin=1
Nkbpi out_n out_p kbp vdd pmos_lvt l=20n nfin=1
Nkbni out_n out_p kbn vss nmos_lvt l=20n nfin=1
Nkbn2 kbn vbn kbn1 vss nmos_lvt l=20n nfin=1
Nkbn1 kbn1 vbn vss vss nmos_lvt l=20n nfin=1

* BAND LOADS
* Binary-weighted switched capacitors on both outputs, switched on their ground side. Switching load
* keeps the starving current, its flicker noise and the bias load the same in every band.
* An open switch leaves its capacitor in series with the 0.2 fF at its bottom plate, so the values
* are set for weights of 0.2, 0.4, 0.8 and 1.6 fF, which keeps the delay monotonic in the code.
Ca0 out_p la0 {0.32f*cpas}
Na0 la0 c0d vss vss nmos_lvt l=20n nfin=1
Ca1 out_p la1 {0.55f*cpas}
Na1 la1 c1d vss vss nmos_lvt l=20n nfin=1
Ca2 out_p la2 {0.97f*cpas}
Na2 la2 c2d vss vss nmos_lvt l=20n nfin=2
Ca3 out_p la3 {1.78f*cpas}
Na3 la3 c3d vss vss nmos_lvt l=20n nfin=4 $ switch RC stays under 4 ps
Cb0 out_n lb0 {0.32f*cpas}
Nb0 lb0 c0d vss vss nmos_lvt l=20n nfin=1
Cb1 out_n lb1 {0.55f*cpas}
Nb1 lb1 c1d vss vss nmos_lvt l=20n nfin=1
Cb2 out_n lb2 {0.97f*cpas}
Nb2 lb2 c2d vss vss nmos_lvt l=20n nfin=2
Cb3 out_n lb3 {1.78f*cpas}
Nb3 lb3 c3d vss vss nmos_lvt l=20n nfin=4

* TAP
* The tap inverter reads out_n, so tap is in phase with in_p. Its twin on out_p keeps the loads equal.
Ntp tap out_n vdd vdd pmos_lvt l=20n nfin=1
Ntn tap out_n vss vss nmos_lvt l=20n nfin=1
Ndp tap_dummy out_p vdd vdd pmos_lvt l=20n nfin=1
Ndn tap_dummy out_p vss vss nmos_lvt l=20n nfin=1

* WIRE
Cw_c0b c0b vss {0.15f*wire}
Cw_c0d c0d vss {0.15f*wire}
Cw_c1b c1b vss {0.15f*wire}
Cw_c1d c1d vss {0.15f*wire}
Cw_c2b c2b vss {0.15f*wire}
Cw_c2d c2d vss {0.15f*wire}
Cw_c3b c3b vss {0.15f*wire}
Cw_c3d c3d vss {0.15f*wire}
Cw_ap1 ap1 vss {0.15f*wire}
Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_an1 an1 vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_out_p out_p vss {0.15f*wire}
Cw_bp1 bp1 vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_bn1 bn1 vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_out_n out_n vss {0.15f*wire}
Cw_kap1 kap1 vss {0.15f*wire}
Cw_kap kap vss {0.15f*wire}
Cw_kan kan vss {0.15f*wire}
Cw_kan1 kan1 vss {0.15f*wire}
Cw_kbp1 kbp1 vss {0.15f*wire}
Cw_kbp kbp vss {0.15f*wire}
Cw_kbn kbn vss {0.15f*wire}
Cw_kbn1 kbn1 vss {0.15f*wire}
Cw_la0 la0 vss {0.15f*wire}
Cw_la1 la1 vss {0.15f*wire}
Cw_la2 la2 vss {0.15f*wire}
Cw_la3 la3 vss {0.15f*wire}
Cw_lb0 lb0 vss {0.15f*wire}
Cw_lb1 lb1 vss {0.15f*wire}
Cw_lb2 lb2 vss {0.15f*wire}
Cw_lb3 lb3 vss {0.15f*wire}
Cw_tap tap vss {0.15f*wire}
Cw_tap_dummy tap_dummy vss {0.15f*wire}
.ends
