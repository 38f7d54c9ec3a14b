.subckt delay_cell in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss
* UPPER BANDS
* c3 removes the larger starving leg of each half, which multiplies the delay by about 2.0.
* The band capacitors carry the passive spread and the starving current does not, so code 8
* is 8 to 18% slower than code 7 at ff but 7 to 19% faster at ss. The lower eight codes alone
* cover 2.0 to 4.0 GHz at ss, and the step into code 8 at ff stays small enough that a line
* entered there at 0 V still carries its edges at 4 GHz.
Nc3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1
Nc3n c3b c3 vss vss nmos_lvt l=20n nfin=1

* HALF A, IN_N TO OUT_P
* Starving legs of 3 + 5 fins carry about 2.4 times the bias diode's current at codes 0 to 7,
* which holds code 0 at 75% of vdd under 200 ps at ss with doubled wire. Codes 8 to 15 keep
* the 3-fin leg alone. Single devices, because a stacked leg needs twice the fins for the
* same current and the line's device count sets the loop's run time.
* The c3 switch sits on the drain side of the 5-fin leg. On its source side it left the leg
* floating on ap at codes 8 to 15, and both ends of the leg then kicked vbp at every edge.
* The shared bias carries those kicks to the other cells, and with the dummies breaking the
* line's five-fold timing the cells' delays alternated by up to 3 ps (2 GHz, tt, codes 12 to 15).
Nap0 ap vbp vdd vdd pmos_lvt l=20n nfin=3
Nap1 aps vbp vdd vdd pmos_lvt l=20n nfin=5
Naps ap c3 aps vdd pmos_lvt l=20n nfin=10 $ twice the leg, so the switch drops little of the headroom
Nans an c3b ans vss nmos_lvt l=20n nfin=10
Nan1 ans vbn vss vss nmos_lvt l=20n nfin=5
Nan0 an vbn vss vss nmos_lvt l=20n nfin=3
* 8:5 inverter. With slow input edges a starved stage starts its pull-up only once the input has
* fallen to where the n device gives up the leg current, so 8:6 left the pull-up about 4 ps
* behind the pull-down at codes 0 to 7 (tt). 8:5 brings the two within 2 ps at tt and ss.
Napi xa in_n ap vdd pmos_lvt l=20n nfin=8
Nani xa in_n an vss nmos_lvt l=20n nfin=5
* Transmission gate: the fixed pair takes its gates at the rails and sets the shortest delay,
* the controlled pair on vbn and vbp adds the part of the delay that follows vctl.
Natn xa vdd out_p vss nmos_lvt l=20n nfin=5
Natp xa vss out_p vdd pmos_lvt l=20n nfin=5
Natcn xa vbn out_p vss nmos_lvt l=20n nfin=2
Natcp xa vbp out_p vdd pmos_lvt l=20n nfin=2

* HALF B, IN_P TO OUT_N
Nbp0 bp vbp vdd vdd pmos_lvt l=20n nfin=3
Nbp1 bps vbp vdd vdd pmos_lvt l=20n nfin=5
Nbps bp c3 bps vdd pmos_lvt l=20n nfin=10
Nbns bn c3b bns vss nmos_lvt l=20n nfin=10
Nbn1 bns vbn vss vss nmos_lvt l=20n nfin=5
Nbn0 bn vbn vss vss nmos_lvt l=20n nfin=3
Nbpi xb in_p bp vdd pmos_lvt l=20n nfin=8
Nbni xb in_p bn vss nmos_lvt l=20n nfin=5
Nbtn xb vdd out_n vss nmos_lvt l=20n nfin=5
Nbtp xb vss out_n vdd pmos_lvt l=20n nfin=5
Nbtcn xb vbn out_n vss nmos_lvt l=20n nfin=2
Nbtcp xb vbp out_n vdd pmos_lvt l=20n nfin=2

* CROSS COUPLING
* Starved stacks of about an eighth of the main legs at codes 0 to 7 and a third at codes 8 to 15.
* Each tap's edge runs alternately through the two halves, and the pair must pull a late half
* back, or the offset between the halves rings from cell to cell. 1-fin stacks let it ring
* undamped and the spacings alternated by up to 5 ps. While a half pulls up, the n stack on
* its output fights it, and the p stack fights the pull-down. The p stacks are 3 + 2 fins
* against 2 + 2 so that pull-up and pull-down match at codes 8 to 15, where the pair carries
* most weight.
Nkap1 kap1 vbp vdd vdd pmos_lvt l=20n nfin=3
Nkap2 kap vbp kap1 vdd pmos_lvt l=20n nfin=2
Nkapi out_p out_n kap vdd pmos_lvt l=20n nfin=3
Nkani out_p out_n kan vss nmos_lvt l=20n nfin=2
Nkan2 kan vbn kan1 vss nmos_lvt l=20n nfin=2
Nkan1 kan1 vbn vss vss nmos_lvt l=20n nfin=2
Nkbp1 kbp1 vbp vdd vdd pmos_lvt l=20n nfin=3
Nkbp2 kbp vbp kbp1 vdd pmos_lvt l=20n nfin=2
Nkbpi out_n out_p kbp vdd pmos_lvt l=20n nfin=3
Nkbni out_n out_p kbn vss nmos_lvt l=20n nfin=2
Nkbn2 kbn vbn kbn1 vss nmos_lvt l=20n nfin=2
Nkbn1 kbn1 vbn vss vss nmos_lvt l=20n nfin=2

* BAND LOADS
* Binary-weighted capacitors on both outputs, switched at their ground side, for codes 0 to 7
* within each current setting. An open capacitor still loads its output through its bottom
* plate (switch junction and wire), so the values are set above 1:2:4 to keep the steps even.
* The largest steps, 1.19 to 1.22 at ss, stand against a window ratio of at least 1.42, which
* leaves the 10% overlap with margin.
Ca0 out_p la0 {0.6f*cpas}
Na0 la0 c0 vss vss nmos_lvt l=20n nfin=1
Ca1 out_p la1 {1.15f*cpas}
Na1 la1 c1 vss vss nmos_lvt l=20n nfin=2
Ca2 out_p la2 {2.25f*cpas}
Na2 la2 c2 vss vss nmos_lvt l=20n nfin=4 $ fins follow the capacitor, so each switch RC is about the same
Cb0 out_n lb0 {0.6f*cpas}
Nb0 lb0 c0 vss vss nmos_lvt l=20n nfin=1
Cb1 out_n lb1 {1.15f*cpas}
Nb1 lb1 c1 vss vss nmos_lvt l=20n nfin=2
Cb2 out_n lb2 {2.25f*cpas}
Nb2 lb2 c2 vss vss nmos_lvt l=20n nfin=4

* TAP
* The tap inverter reads out_n, so tap is in phase with in_p. Its twin on out_p keeps the loads equal.
* 3:2 raises its trip point into the middle of out_n's slow swing. At 2:2 every phase lost
* 1.1 to 1.3 points of duty cycle here (tt).
Ntp tap out_n vdd vdd pmos_lvt l=20n nfin=3
Ntn tap out_n vss vss nmos_lvt l=20n nfin=2 $ with Ntp, drives the phase buffer's 2+2-fin input
Ndp tap_dummy out_p vdd vdd pmos_lvt l=20n nfin=3
Ndn tap_dummy out_p vss vss nmos_lvt l=20n nfin=2

* WIRE
Cw_c3b c3b vss {0.15f*wire}
Cw_ap ap vss {0.15f*wire}
Cw_aps aps vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_ans ans vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bps bps vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_bns bns vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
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
Cw_lb0 lb0 vss {0.15f*wire}
Cw_lb1 lb1 vss {0.15f*wire}
Cw_lb2 lb2 vss {0.15f*wire}
Cw_tap_dummy tap_dummy vss {0.15f*wire}
.ends
