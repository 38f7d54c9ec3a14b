.subckt charge_pump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss
* REFERENCE
* Supply-referred: about 3 uA through the resistor, 0.75 uA per fin in the diode
Rref vdd nref {150k*rpas}
Nref1 nref nref nrefm vss nmos_lvt l=20n nfin=4
Nref2 nrefm nref vss vss nmos_lvt l=20n nfin=4

* CURRENT CODE
* Units of 0.75 uA sum into the pb diode, 4 always on plus the binary legs. The 4 to 19 units
* span the 4.75 times in loop gain from band 2 at ss to band 15 at ff (model bench).
Nuba nub nref nubm vss nmos_lvt l=20n nfin=4
Nubb nubm nref vss vss nmos_lvt l=20n nfin=4
Nkb pb vdd nub vss nmos_lvt l=20n nfin=4 $ always-on copy of the code switches
Nu0a nu0 nref nu0m vss nmos_lvt l=20n nfin=1
Nu0b nu0m nref vss vss nmos_lvt l=20n nfin=1
Nk0 pb icp0 nu0 vss nmos_lvt l=20n nfin=1
Nu1a nu1 nref nu1m vss nmos_lvt l=20n nfin=2
Nu1b nu1m nref vss vss nmos_lvt l=20n nfin=2
Nk1 pb icp1 nu1 vss nmos_lvt l=20n nfin=2
Nu2a nu2 nref nu2m vss nmos_lvt l=20n nfin=4
Nu2b nu2m nref vss vss nmos_lvt l=20n nfin=4
Nk2 pb icp2 nu2 vss nmos_lvt l=20n nfin=4
Nu3a nu3 nref nu3m vss nmos_lvt l=20n nfin=8
Nu3b nu3m nref vss vss nmos_lvt l=20n nfin=8
Nk3 pb icp3 nu3 vss nmos_lvt l=20n nfin=8

* BIAS DIODES
* Each diode carries a quarter of the pump current
Npd1 pdm pb vdd vdd pmos_lvt l=20n nfin=4
Npd2 pb pb pdm vdd pmos_lvt l=20n nfin=4
Npm1 pmm pb vdd vdd pmos_lvt l=20n nfin=4
Npm2 vbn pb pmm vdd pmos_lvt l=20n nfin=4
Nnd1 vbn vbn ndm vss nmos_lvt l=20n nfin=4
Nnd2 ndm vbn vss vss nmos_lvt l=20n nfin=4

* INPUT LOGIC
* One inverter loads up and dn, then splits into an inverter and a pass gate, one for
* each gate of a switch pair.
Nui1p upn up vdd vdd pmos_slvt l=20n nfin=4
Nui1n upn up vss vss nmos_slvt l=20n nfin=4
Nui2p upt upn vdd vdd pmos_slvt l=20n nfin=3
Nui2n upt upn vss vss nmos_slvt l=20n nfin=3
Nutp upb vss upn vdd pmos_slvt l=20n nfin=4 $ 4+4 fins give the main up switch edges close to the dn switch's
Nutn upb vdd upn vss nmos_slvt l=20n nfin=4
Ndi1p dnn dn vdd vdd pmos_slvt l=20n nfin=4
Ndi1n dnn dn vss vss nmos_slvt l=20n nfin=4
Ndi2p dnt dnn vdd vdd pmos_slvt l=20n nfin=3
Ndi2n dnt dnn vss vss nmos_slvt l=20n nfin=4 $ the stronger pull-down centres the settled offset between the corners
Ndtp dnb vss dnn vdd pmos_slvt l=20n nfin=4
Ndtn dnb vdd dnn vss nmos_slvt l=20n nfin=4

* MAIN PUMP
* The up source is a fixed part of about 3/4 of the current and a part trimmed by the
* error amplifier. Below the window the trim shuts off and the fixed part keeps up alive.
Npf1 pfm pb vdd vdd pmos_lvt l=20n nfin=12
Npf2 sp pb pfm vdd pmos_lvt l=20n nfin=12
Npt1 ptm vtrim vdd vdd pmos_lvt l=20n nfin=12
Npt2 sp vtrim ptm vdd pmos_lvt l=20n nfin=12
* Wide switches keep sp and sn still on the short pulses at zero phase error.
* The n pair is wider to balance the up and dn charge at both window edges.
Nps1 vctl upb sp vdd pmos_slvt l=20n nfin=8
Nps2 vdum upt sp vdd pmos_slvt l=20n nfin=8
Nns1 vctl dnt sn vss nmos_slvt l=20n nfin=10
Nns2 vdum dnb sn vss nmos_slvt l=20n nfin=10
Nnsrc1 sn vbn nsm vss nmos_lvt l=20n nfin=16
Nnsrc2 nsm vbn vss vss nmos_lvt l=20n nfin=16

* REPLICA PUMP
* A quarter of the main pump with its switches held on
Nrpf1 rpfm pb vdd vdd pmos_lvt l=20n nfin=3
Nrpf2 rp pb rpfm vdd pmos_lvt l=20n nfin=3
Nrpt1 rptm vtrim vdd vdd pmos_lvt l=20n nfin=3
Nrpt2 rp vtrim rptm vdd pmos_lvt l=20n nfin=3
Nrps vrep vss rp vdd pmos_slvt l=20n nfin=2
Nrns vrep vdd rn vss nmos_slvt l=20n nfin=2 $ a fifth of the n switch, so rn sits 12 to 15 mV below sn at the high edge
Nrnsrc1 rn vbn rnsm vss nmos_lvt l=20n nfin=4
Nrnsrc2 rnsm vbn vss vss nmos_lvt l=20n nfin=4

* ERROR AMPLIFIER
* Complementary pairs with mirrored outputs, so vtrim swings to either rail and the
* trim can be shut off below the window; vrep high raises vtrim.
* The slvt loads sit close to the rails to keep each pair saturated at the window edges.
Neat1 ea_tn vbn eatm vss nmos_lvt l=20n nfin=2
Neat2 eatm vbn vss vss nmos_lvt l=20n nfin=2
Nean1 ea_na vrep ea_tn vss nmos_slvt l=20n nfin=2
Nean2 ea_nb vctl ea_tn vss nmos_slvt l=20n nfin=2
Neda1 edam ea_na vdd vdd pmos_slvt l=20n nfin=4
Neda2 ea_na ea_na edam vdd pmos_slvt l=20n nfin=4
Nedb1 edbm ea_nb vdd vdd pmos_slvt l=20n nfin=4
Nedb2 ea_nb ea_nb edbm vdd pmos_slvt l=20n nfin=4
Nept1 eptm pb vdd vdd pmos_lvt l=20n nfin=2
Nept2 ea_tp pb eptm vdd pmos_lvt l=20n nfin=2
Nepp1 ea_pa vrep ea_tp vdd pmos_slvt l=20n nfin=2
Nepp2 ea_pb vctl ea_tp vdd pmos_slvt l=20n nfin=2
Nedc1 ea_pa ea_pa edcm vss nmos_slvt l=20n nfin=4
Nedc2 edcm ea_pa vss vss nmos_slvt l=20n nfin=4
Nedd1 ea_pb ea_pb eddm vss nmos_slvt l=20n nfin=4
Nedd2 eddm ea_pb vss vss nmos_slvt l=20n nfin=4
Nexb1 exbm ea_nb vdd vdd pmos_slvt l=20n nfin=4
Nexb2 ea_pa ea_nb exbm vdd pmos_slvt l=20n nfin=4
Nexd1 ea_na ea_pb exdm vss nmos_slvt l=20n nfin=4
Nexd2 exdm ea_pb vss vss nmos_slvt l=20n nfin=4
Neop1 eopm ea_na vdd vdd pmos_slvt l=20n nfin=4
Neop2 vtrim ea_na eopm vdd pmos_slvt l=20n nfin=4
Neon1 vtrim ea_pa eonm vss nmos_slvt l=20n nfin=4
Neon2 eonm ea_pa vss vss nmos_slvt l=20n nfin=4
Cea vtrim vdd {120f*cpas}

* DUMMY BUFFER
Nbt1 bu_tn vbn btm vss nmos_lvt l=20n nfin=2
Nbt2 btm vbn vss vss nmos_lvt l=20n nfin=2
Nbn1 bu_a vctl bu_tn vss nmos_slvt l=20n nfin=2
Nbn2 vdum vdum bu_tn vss nmos_slvt l=20n nfin=2
Nbm1a bm1m bu_a vdd vdd pmos_slvt l=20n nfin=4
Nbm1b bu_a bu_a bm1m vdd pmos_slvt l=20n nfin=4
Nbm2a bm2m bu_a vdd vdd pmos_slvt l=20n nfin=4
Nbm2b vdum bu_a bm2m vdd pmos_slvt l=20n nfin=4
Nbpt1 bptm pb vdd vdd pmos_lvt l=20n nfin=2
Nbpt2 bu_tp pb bptm vdd pmos_lvt l=20n nfin=2
Nbp1 bu_b vctl bu_tp vdd pmos_slvt l=20n nfin=2
Nbp2 vdum vdum bu_tp vdd pmos_slvt l=20n nfin=2
Nbpm1a bu_b bu_b bpm1m vss nmos_slvt l=20n nfin=4
Nbpm1b bpm1m bu_b vss vss nmos_slvt l=20n nfin=4
Nbpm2a vdum bu_b bpm2m vss nmos_slvt l=20n nfin=4
Nbpm2b bpm2m bu_b vss vss nmos_slvt l=20n nfin=4
Cdum vdum vss {40f*cpas} $ the buffer restores vdum within about 1 ns of a wide pulse

* PRESET
Npri presetb preset vdd vdd pmos_lvt l=20n nfin=1
Nprn presetb preset vss vss nmos_lvt l=20n nfin=1
Npr1 prm presetb vdd vdd pmos_rvt l=20n nfin=2 $ stacked rvt pair keeps the off leakage low
Npr2 vctl presetb prm vdd pmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_nref nref vss {0.15f*wire}
Cw_nrefm nrefm vss {0.15f*wire}
Cw_nub nub vss {0.15f*wire}
Cw_nubm nubm vss {0.15f*wire}
Cw_nu0 nu0 vss {0.15f*wire}
Cw_nu0m nu0m vss {0.15f*wire}
Cw_nu1 nu1 vss {0.15f*wire}
Cw_nu1m nu1m vss {0.15f*wire}
Cw_nu2 nu2 vss {0.15f*wire}
Cw_nu2m nu2m vss {0.15f*wire}
Cw_nu3 nu3 vss {0.15f*wire}
Cw_nu3m nu3m vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_pdm pdm vss {0.15f*wire}
Cw_pmm pmm vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_ndm ndm vss {0.15f*wire}
Cw_upn upn vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_upt upt vss {0.15f*wire}
Cw_dnn dnn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_dnt dnt vss {0.15f*wire}
Cw_pfm pfm vss {0.15f*wire}
Cw_ptm ptm vss {0.15f*wire}
Cw_sp sp vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_nsm nsm vss {0.15f*wire}
Cw_vdum vdum vss {0.15f*wire}
Cw_rpfm rpfm vss {0.15f*wire}
Cw_rptm rptm vss {0.15f*wire}
Cw_rp rp vss {0.15f*wire}
Cw_rn rn vss {0.15f*wire}
Cw_rnsm rnsm vss {0.15f*wire}
Cw_vrep vrep vss {0.15f*wire}
Cw_vtrim vtrim vss {0.15f*wire}
Cw_ea_tn ea_tn vss {0.15f*wire}
Cw_eatm eatm vss {0.15f*wire}
Cw_ea_tp ea_tp vss {0.15f*wire}
Cw_eptm eptm vss {0.15f*wire}
Cw_ea_na ea_na vss {0.15f*wire}
Cw_ea_nb ea_nb vss {0.15f*wire}
Cw_ea_pa ea_pa vss {0.15f*wire}
Cw_ea_pb ea_pb vss {0.15f*wire}
Cw_edam edam vss {0.15f*wire}
Cw_edbm edbm vss {0.15f*wire}
Cw_edcm edcm vss {0.15f*wire}
Cw_eddm eddm vss {0.15f*wire}
Cw_exbm exbm vss {0.15f*wire}
Cw_exdm exdm vss {0.15f*wire}
Cw_eopm eopm vss {0.15f*wire}
Cw_eonm eonm vss {0.15f*wire}
Cw_bu_tn bu_tn vss {0.15f*wire}
Cw_btm btm vss {0.15f*wire}
Cw_bu_tp bu_tp vss {0.15f*wire}
Cw_bptm bptm vss {0.15f*wire}
Cw_bu_a bu_a vss {0.15f*wire}
Cw_bu_b bu_b vss {0.15f*wire}
Cw_bm1m bm1m vss {0.15f*wire}
Cw_bm2m bm2m vss {0.15f*wire}
Cw_bpm1m bpm1m vss {0.15f*wire}
Cw_bpm2m bpm2m vss {0.15f*wire}
Cw_presetb presetb vss {0.15f*wire}
Cw_prm prm vss {0.15f*wire}
.ends
