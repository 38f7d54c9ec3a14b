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
Nap0 ap vbp vdd vdd pmos_lvt l=20n nfin=3
Naps aps c3 vdd vdd pmos_lvt l=20n nfin=10 $ twice the leg, so the switch drops little of the headroom
Nap1 ap vbp aps vdd pmos_lvt l=20n nfin=5
Nan1 an vbn ans vss nmos_lvt l=20n nfin=5
Nans ans c3b vss vss nmos_lvt l=20n nfin=10
Nan0 an vbn vss vss nmos_lvt l=20n nfin=3
* 8:6 inverter. The starving legs set nearly equal pull-up and pull-down currents, but with a slow
* input the 6-fin n device holds the leg's current while the input falls, so each half's pull-up
* ran 2 to 5 ps behind its pull-down (open line, 4 GHz, every corner). An 8:4 ratio flipped the
* difference without curing the alternation, which the tap blend below takes instead.
Napi xa in_n ap vdd pmos_lvt l=20n nfin=8
Nani xa in_n an vss nmos_lvt l=20n nfin=6
* Transmission gate: the fixed pair takes its gates at the rails and sets the shortest delay,
* the controlled pair on vbn and vbp adds the part of the delay that follows vctl.
Natn xa vdd out_p vss nmos_lvt l=20n nfin=5
Natp xa vss out_p vdd pmos_lvt l=20n nfin=5
Natcn xa vbn out_p vss nmos_lvt l=20n nfin=2
Natcp xa vbp out_p vdd pmos_lvt l=20n nfin=2

* HALF B, IN_P TO OUT_N
Nbp0 bp vbp vdd vdd pmos_lvt l=20n nfin=3
Nbps bps c3 vdd vdd pmos_lvt l=20n nfin=10
Nbp1 bp vbp bps vdd pmos_lvt l=20n nfin=5
Nbn1 bn vbn bns vss nmos_lvt l=20n nfin=5
Nbns bns c3b vss vss nmos_lvt l=20n nfin=10
Nbn0 bn vbn vss vss nmos_lvt l=20n nfin=3
Nbpi xb in_p bp vdd pmos_lvt l=20n nfin=8
Nbni xb in_p bn vss nmos_lvt l=20n nfin=6
Nbtn xb vdd out_n vss nmos_lvt l=20n nfin=5
Nbtp xb vss out_n vdd pmos_lvt l=20n nfin=5
Nbtcn xb vbn out_n vss nmos_lvt l=20n nfin=2
Nbtcp xb vbp out_n vdd pmos_lvt l=20n nfin=2

* CROSS COUPLING
* Starved 1-fin stacks, so the pair holds the halves complementary and can't latch against the
* drivers. Each tap's rising edge runs alternately through the two halves, so an offset between
* them, from the reference buffer or the input dummy, alternates in sign from cell to cell, and
* the pair must damp it. With one stack a side (a sixteenth of the main legs) it grew by 10 to
* 15% a cell at codes 0 to 7 (tt, ss), so these codes switch in a second stack, and it then
* decays by 10 to 20% a cell. Codes 8 to 15 keep one stack, already a sixth of their 3-fin leg.
* Two stacks there slowed code 9 into the line's speed limit at 4 GHz (tt).
Nkap1 kap1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkap2 kap vbp kap1 vdd pmos_lvt l=20n nfin=1
Nkapi out_p out_n kap vdd pmos_lvt l=20n nfin=1
Nkani out_p out_n kan vss nmos_lvt l=20n nfin=1
Nkan2 kan vbn kan1 vss nmos_lvt l=20n nfin=1
Nkan1 kan1 vbn vss vss nmos_lvt l=20n nfin=1
Nkapx1 kapx1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkapx2 kapx vbp kapx1 vdd pmos_lvt l=20n nfin=1
Nkaps kap c3 kapx vdd pmos_lvt l=20n nfin=1
Nkans kan c3b kanx vss nmos_lvt l=20n nfin=1
Nkanx2 kanx vbn kanx1 vss nmos_lvt l=20n nfin=1
Nkanx1 kanx1 vbn vss vss nmos_lvt l=20n nfin=1
Nkbp1 kbp1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkbp2 kbp vbp kbp1 vdd pmos_lvt l=20n nfin=1
Nkbpi out_n out_p kbp vdd pmos_lvt l=20n nfin=1
Nkbni out_n out_p kbn vss nmos_lvt l=20n nfin=1
Nkbn2 kbn vbn kbn1 vss nmos_lvt l=20n nfin=1
Nkbn1 kbn1 vbn vss vss nmos_lvt l=20n nfin=1
Nkbpx1 kbpx1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nkbpx2 kbpx vbp kbpx1 vdd pmos_lvt l=20n nfin=1
Nkbps kbp c3 kbpx vdd pmos_lvt l=20n nfin=1
Nkbns kbn c3b kbnx vss nmos_lvt l=20n nfin=1
Nkbnx2 kbnx vbn kbnx1 vss nmos_lvt l=20n nfin=1
Nkbnx1 kbnx1 vbn vss vss nmos_lvt l=20n nfin=1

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
* A 1-fin inverter from the twin's output also drives tap, so every tap edge blends the two halves
* and their alternating offset largely cancels in the spacing. In open-line runs at 4 GHz the
* worst adjacent spacing error was 2.5 (tt), 3.1 (ss) and 3.6 ps (ff) on out_n alone, and 0.9,
* 1.7 and 1.6 ps with the blend.
* The twin's sharp edge outweighs out_n's slow one, so the blend is 1:1 against 2:2, and an equal
* 2:2 pair overcorrected.
Ntp tap out_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the phase buffer's 2+2-fin input
Ntn tap out_n vss vss nmos_lvt l=20n nfin=2
Ndp tap_dummy out_p vdd vdd pmos_lvt l=20n nfin=2
Ndn tap_dummy out_p vss vss nmos_lvt l=20n nfin=2
Ntp2 tap tap_dummy vdd vdd pmos_lvt l=20n nfin=1
Ntn2 tap tap_dummy vss vss nmos_lvt l=20n nfin=1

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
Cw_kapx1 kapx1 vss {0.15f*wire}
Cw_kapx kapx vss {0.15f*wire}
Cw_kanx kanx vss {0.15f*wire}
Cw_kanx1 kanx1 vss {0.15f*wire}
Cw_kbpx1 kbpx1 vss {0.15f*wire}
Cw_kbpx kbpx vss {0.15f*wire}
Cw_kbnx kbnx vss {0.15f*wire}
Cw_kbnx1 kbnx1 vss {0.15f*wire}
Cw_la0 la0 vss {0.15f*wire}
Cw_la1 la1 vss {0.15f*wire}
Cw_la2 la2 vss {0.15f*wire}
Cw_lb0 lb0 vss {0.15f*wire}
Cw_lb1 lb1 vss {0.15f*wire}
Cw_lb2 lb2 vss {0.15f*wire}
Cw_tap_dummy tap_dummy vss {0.15f*wire}
.ends
