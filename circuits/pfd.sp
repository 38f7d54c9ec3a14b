.subckt pfd ref fb pfd_en up dn vdd vss
* INPUT BUFFERS
* The first inverter is the only load on ref and on fb
Nri1p refb ref vdd vdd pmos_lvt l=20n nfin=2
Nri1n refb ref vss vss nmos_lvt l=20n nfin=2
Nri2p ckr refb vdd vdd pmos_lvt l=20n nfin=3
Nri2n ckr refb vss vss nmos_lvt l=20n nfin=3
Nfi1p fbb fb vdd vdd pmos_lvt l=20n nfin=2
Nfi1n fbb fb vss vss nmos_lvt l=20n nfin=2
Nfi2p ckf fbb vdd vdd pmos_lvt l=20n nfin=3
Nfi2n ckf fbb vss vss nmos_lvt l=20n nfin=3

* UP FLIP-FLOP
* xu arms while ckr and upr are low, and yu falls on the next rising edge of ckr.
* upr itself disarms xu at once, so xu is already low when the reset releases yu.
Nxu1 xmu1 rstu vdd vdd pmos_lvt l=20n nfin=2
Nxu2 xmu2 upr xmu1 vdd pmos_lvt l=20n nfin=2
Nxu3 xu ckr xmu2 vdd pmos_lvt l=20n nfin=2
Nxu4 xu rstu vss vss nmos_lvt l=20n nfin=1
Nxu5 xu upr vss vss nmos_slvt l=20n nfin=2
Nyu1 yu rstub ymu1 vss nmos_slvt l=20n nfin=3
Nyu2 ymu1 ckr ymu2 vss nmos_slvt l=20n nfin=3
Nyu3 ymu2 xu vss vss nmos_slvt l=20n nfin=3
Nyu4 yu rstub vdd vdd pmos_slvt l=20n nfin=7
* Each keeper is three 1-fin rvt devices in series, weak against the reset pull-up and
* the set stack.
Nyu5a kup1 upr vdd vdd pmos_rvt l=20n nfin=1
Nyu5b kup2 upr kup1 vdd pmos_rvt l=20n nfin=1
Nyu5c yu upr kup2 vdd pmos_rvt l=20n nfin=1
Nyu6a yu upr kun2 vss nmos_rvt l=20n nfin=1
Nyu6b kun2 upr kun1 vss nmos_rvt l=20n nfin=1
Nyu6c kun1 upr vss vss nmos_rvt l=20n nfin=1
Nurp upr yu vdd vdd pmos_slvt l=20n nfin=6
Nurn upr yu vss vss nmos_slvt l=20n nfin=6
Nuop up yu vdd vdd pmos_slvt l=20n nfin=3
Nuon up yu vss vss nmos_slvt l=20n nfin=3

* DN FLIP-FLOP
Nxd1 xmd1 rstd vdd vdd pmos_lvt l=20n nfin=2
Nxd2 xmd2 dnr xmd1 vdd pmos_lvt l=20n nfin=2
Nxd3 xd ckf xmd2 vdd pmos_lvt l=20n nfin=2
Nxd4 xd rstd vss vss nmos_lvt l=20n nfin=1
Nxd5 xd dnr vss vss nmos_slvt l=20n nfin=2
Nyd1 yd rstdb ymd1 vss nmos_slvt l=20n nfin=3
Nyd2 ymd1 ckf ymd2 vss nmos_slvt l=20n nfin=3
Nyd3 ymd2 xd vss vss nmos_slvt l=20n nfin=3
Nyd4 yd rstdb vdd vdd pmos_slvt l=20n nfin=7
Nyd5a kdp1 dnr vdd vdd pmos_rvt l=20n nfin=1
Nyd5b kdp2 dnr kdp1 vdd pmos_rvt l=20n nfin=1
Nyd5c yd dnr kdp2 vdd pmos_rvt l=20n nfin=1
Nyd6a yd dnr kdn2 vss nmos_rvt l=20n nfin=1
Nyd6b kdn2 dnr kdn1 vss nmos_rvt l=20n nfin=1
Nyd6c kdn1 dnr vss vss nmos_rvt l=20n nfin=1
Ndrp dnr yd vdd vdd pmos_slvt l=20n nfin=6
Ndrn dnr yd vss vss nmos_slvt l=20n nfin=6
Ndop dn yd vdd vdd pmos_slvt l=20n nfin=3
Ndon dn yd vss vss nmos_slvt l=20n nfin=3

* RESET
* rstub = not(upr and dnr, or not armed), rstdb = not(upr and dnr, or not enabled)
* The 3-fin NAND pull-downs set the reset overlap near 14 ps at ss. Shorter pulses leave
* the pump switch gates short of the rails at zero phase error, which raised the pump's
* gain to 1.85 at ss with 4-fin pull-downs.
Nau1 rstub upr amu vss nmos_slvt l=20n nfin=3
Nau2 amu dnr vss vss nmos_slvt l=20n nfin=3
Nau3 rstub armb vss vss nmos_lvt l=20n nfin=1
Nau4 apu upr vdd vdd pmos_lvt l=20n nfin=1
Nau5 apu dnr vdd vdd pmos_lvt l=20n nfin=1
Nau6 rstub armb apu vdd pmos_lvt l=20n nfin=2
Nad1 rstdb upr amd vss nmos_slvt l=20n nfin=3
Nad2 amd dnr vss vss nmos_slvt l=20n nfin=3
Nad3 rstdb enb vss vss nmos_lvt l=20n nfin=1
Nad4 apd upr vdd vdd pmos_lvt l=20n nfin=1
Nad5 apd dnr vdd vdd pmos_lvt l=20n nfin=1
Nad6 rstdb enb apd vdd pmos_lvt l=20n nfin=2
Nrup rstu rstub vdd vdd pmos_lvt l=20n nfin=1
Nrun rstu rstub vss vss nmos_lvt l=20n nfin=1
Nrdp rstd rstdb vdd vdd pmos_lvt l=20n nfin=1
Nrdn rstd rstdb vss vss nmos_lvt l=20n nfin=1

* START-UP HOLD
* Latch: armed once dn has been set after pfd_en rises, cleared while pfd_en is low
Nenp enb pfd_en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb pfd_en vss vss nmos_lvt l=20n nfin=1
Noa1 armb dnr oam vss nmos_lvt l=20n nfin=1
Noa2 armb arm oam vss nmos_lvt l=20n nfin=1
Noa3 oam pfd_en vss vss nmos_lvt l=20n nfin=1
Noa4 armb pfd_en vdd vdd pmos_lvt l=20n nfin=1
Noa5 oap dnr vdd vdd pmos_lvt l=20n nfin=1
Noa6 armb arm oap vdd pmos_lvt l=20n nfin=1
Narp arm armb vdd vdd pmos_lvt l=20n nfin=1
Narn arm armb vss vss nmos_lvt l=20n nfin=1
* matches the latch input on dn
Nlu1 upx upr vss vss nmos_lvt l=20n nfin=1
Nlu2 upx upr vdd vdd pmos_lvt l=20n nfin=1

* WIRE LOAD
Cw_refb refb vss {0.15f*wire}
Cw_ckr ckr vss {0.15f*wire}
Cw_fbb fbb vss {0.15f*wire}
Cw_ckf ckf vss {0.15f*wire}
Cw_xmu1 xmu1 vss {0.15f*wire}
Cw_xmu2 xmu2 vss {0.15f*wire}
Cw_xu xu vss {0.15f*wire}
Cw_ymu1 ymu1 vss {0.15f*wire}
Cw_ymu2 ymu2 vss {0.15f*wire}
Cw_yu yu vss {0.15f*wire}
Cw_upr upr vss {0.15f*wire}
Cw_xmd1 xmd1 vss {0.15f*wire}
Cw_xmd2 xmd2 vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_ymd1 ymd1 vss {0.15f*wire}
Cw_ymd2 ymd2 vss {0.15f*wire}
Cw_yd yd vss {0.15f*wire}
Cw_dnr dnr vss {0.15f*wire}
Cw_amu amu vss {0.15f*wire}
Cw_apu apu vss {0.15f*wire}
Cw_rstub rstub vss {0.15f*wire}
Cw_amd amd vss {0.15f*wire}
Cw_apd apd vss {0.15f*wire}
Cw_rstdb rstdb vss {0.15f*wire}
Cw_rstu rstu vss {0.15f*wire}
Cw_rstd rstd vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_oam oam vss {0.15f*wire}
Cw_oap oap vss {0.15f*wire}
Cw_armb armb vss {0.15f*wire}
Cw_arm arm vss {0.15f*wire}
Cw_upx upx vss {0.15f*wire}
Cw_kup1 kup1 vss {0.15f*wire}
Cw_kup2 kup2 vss {0.15f*wire}
Cw_kun1 kun1 vss {0.15f*wire}
Cw_kun2 kun2 vss {0.15f*wire}
Cw_kdp1 kdp1 vss {0.15f*wire}
Cw_kdp2 kdp2 vss {0.15f*wire}
Cw_kdn1 kdn1 vss {0.15f*wire}
Cw_kdn2 kdn2 vss {0.15f*wire}
.ends
