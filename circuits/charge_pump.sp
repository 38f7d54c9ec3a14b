.subckt charge_pump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss
* REFERENCE
* Supply-referred: about 3 uA through the resistor, 0.75 uA per fin in the diode
Rref vdd nref {150k*rpas}
Nref nref nref vss vss nmos_lvt l=40n nfin=4

* CURRENT CODE
* Units of 0.75 uA sum into the pb diode, 7 always on plus the binary legs
Nu7 nu7 nref vss vss nmos_lvt l=40n nfin=7
Nk7 pb vdd nu7 vss nmos_lvt l=20n nfin=7 $ always-on copy of the code switches
Nu0 nu0 nref vss vss nmos_lvt l=40n nfin=1
Nk0 pb icp0 nu0 vss nmos_lvt l=20n nfin=1
Nu1 nu1 nref vss vss nmos_lvt l=40n nfin=2
Nk1 pb icp1 nu1 vss nmos_lvt l=20n nfin=2
Nu2 nu2 nref vss vss nmos_lvt l=40n nfin=4
Nk2 pb icp2 nu2 vss nmos_lvt l=20n nfin=4
Nu3 nu3 nref vss vss nmos_lvt l=40n nfin=8
Nk3 pb icp3 nu3 vss nmos_lvt l=20n nfin=8

* BIAS DIODES
* Each diode carries a quarter of the pump current
Npd pb pb vdd vdd pmos_lvt l=40n nfin=4
Npm vbn pb vdd vdd pmos_lvt l=40n nfin=4
Nnd vbn vbn vss vss nmos_lvt l=40n nfin=4

* INPUT LOGIC
* One inverter loads up and dn, then splits into an inverter and a pass gate of the
* same delay, so both gates of a pair cross together with equal edges.
Nui1p upn up vdd vdd pmos_slvt l=20n nfin=4
Nui1n upn up vss vss nmos_slvt l=20n nfin=4
Nui2p upt upn vdd vdd pmos_slvt l=20n nfin=3
Nui2n upt upn vss vss nmos_slvt l=20n nfin=3
Nutp upb vss upn vdd pmos_slvt l=20n nfin=1
Nutn upb vdd upn vss nmos_slvt l=20n nfin=1
Ndi1p dnn dn vdd vdd pmos_slvt l=20n nfin=4
Ndi1n dnn dn vss vss nmos_slvt l=20n nfin=4
Ndi2p dnt dnn vdd vdd pmos_slvt l=20n nfin=3
Ndi2n dnt dnn vss vss nmos_slvt l=20n nfin=3
Ndtp dnb vss dnn vdd pmos_slvt l=20n nfin=1
Ndtn dnb vdd dnn vss nmos_slvt l=20n nfin=1

* MAIN PUMP
* The up source is a fixed part of about 3/4 of the current and a part trimmed by the
* error amplifier. Below the window the trim shuts off and the fixed part keeps up alive.
Npf sp pb vdd vdd pmos_lvt l=40n nfin=12
Npt sp vtrim vdd vdd pmos_lvt l=40n nfin=12
* Wide switches keep sp and sn still on the short pulses at zero phase error.
* The n pair is wider to balance the up and dn charge at both window edges.
Nps1 vctl upb sp vdd pmos_slvt l=20n nfin=8
Nps2 vdum upt sp vdd pmos_slvt l=20n nfin=8
Nns1 vctl dnt sn vss nmos_slvt l=20n nfin=10
Nns2 vdum dnb sn vss nmos_slvt l=20n nfin=10
Nnsrc sn vbn vss vss nmos_lvt l=40n nfin=16

* REPLICA PUMP
* A quarter of the main pump with its switches held on
Nrpf rp pb vdd vdd pmos_lvt l=40n nfin=3
Nrpt rp vtrim vdd vdd pmos_lvt l=40n nfin=3
Nrps vrep vss rp vdd pmos_slvt l=20n nfin=2
Nrns vrep vdd rn vss nmos_slvt l=20n nfin=2 $ nearest whole fin to a quarter of the n switch
Nrnsrc rn vbn vss vss nmos_lvt l=40n nfin=4

* ERROR AMPLIFIER
* Complementary pairs with mirrored outputs, so vtrim swings to either rail and the
* trim can be shut off below the window; vrep high raises vtrim.
* The slvt loads sit close to the rails to keep each pair saturated at the window edges.
Neat ea_tn vbn vss vss nmos_lvt l=40n nfin=2
Nean1 ea_na vrep ea_tn vss nmos_slvt l=20n nfin=2
Nean2 ea_nb vctl ea_tn vss nmos_slvt l=20n nfin=2
Neda ea_na ea_na vdd vdd pmos_slvt l=40n nfin=4
Nedb ea_nb ea_nb vdd vdd pmos_slvt l=40n nfin=4
Nept ea_tp pb vdd vdd pmos_lvt l=40n nfin=2
Nepp1 ea_pa vrep ea_tp vdd pmos_slvt l=20n nfin=2
Nepp2 ea_pb vctl ea_tp vdd pmos_slvt l=20n nfin=2
Nedc ea_pa ea_pa vss vss nmos_slvt l=40n nfin=4
Nedd ea_pb ea_pb vss vss nmos_slvt l=40n nfin=4
Nexb ea_pa ea_nb vdd vdd pmos_slvt l=40n nfin=4
Nexd ea_na ea_pb vss vss nmos_slvt l=40n nfin=4
Neop vtrim ea_na vdd vdd pmos_slvt l=40n nfin=4
Neon vtrim ea_pa vss vss nmos_slvt l=40n nfin=4
Cea vtrim vdd {120f*cpas}

* DUMMY BUFFER
Nbt bu_tn vbn vss vss nmos_lvt l=40n nfin=2
Nbn1 bu_a vctl bu_tn vss nmos_slvt l=20n nfin=2
Nbn2 vdum vdum bu_tn vss nmos_slvt l=20n nfin=2
Nbm1 bu_a bu_a vdd vdd pmos_slvt l=40n nfin=4
Nbm2 vdum bu_a vdd vdd pmos_slvt l=40n nfin=4
Nbpt bu_tp pb vdd vdd pmos_lvt l=40n nfin=2
Nbp1 bu_b vctl bu_tp vdd pmos_slvt l=20n nfin=2
Nbp2 vdum vdum bu_tp vdd pmos_slvt l=20n nfin=2
Nbpm1 bu_b bu_b vss vss nmos_slvt l=40n nfin=4
Nbpm2 vdum bu_b vss vss nmos_slvt l=40n nfin=4
Cdum vdum vss {120f*cpas}

* PRESET
Npri presetb preset vdd vdd pmos_lvt l=20n nfin=1
Nprn presetb preset vss vss nmos_lvt l=20n nfin=1
Npr1 prm presetb vdd vdd pmos_rvt l=20n nfin=2 $ stacked rvt pair keeps the off leakage low
Npr2 vctl presetb prm vdd pmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_nref nref vss {0.15f*wire}
Cw_nu7 nu7 vss {0.15f*wire}
Cw_nu0 nu0 vss {0.15f*wire}
Cw_nu1 nu1 vss {0.15f*wire}
Cw_nu2 nu2 vss {0.15f*wire}
Cw_nu3 nu3 vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_upn upn vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_upt upt vss {0.15f*wire}
Cw_dnn dnn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_dnt dnt vss {0.15f*wire}
Cw_sp sp vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_vdum vdum vss {0.15f*wire}
Cw_vctl vctl vss {0.15f*wire}
Cw_rp rp vss {0.15f*wire}
Cw_rn rn vss {0.15f*wire}
Cw_vrep vrep vss {0.15f*wire}
Cw_vtrim vtrim vss {0.15f*wire}
Cw_ea_tn ea_tn vss {0.15f*wire}
Cw_ea_tp ea_tp vss {0.15f*wire}
Cw_ea_na ea_na vss {0.15f*wire}
Cw_ea_nb ea_nb vss {0.15f*wire}
Cw_ea_pa ea_pa vss {0.15f*wire}
Cw_ea_pb ea_pb vss {0.15f*wire}
Cw_bu_tn bu_tn vss {0.15f*wire}
Cw_bu_tp bu_tp vss {0.15f*wire}
Cw_bu_a bu_a vss {0.15f*wire}
Cw_bu_b bu_b vss {0.15f*wire}
Cw_presetb presetb vss {0.15f*wire}
Cw_prm prm vss {0.15f*wire}
.ends
