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
Nyu3 ymu2 xu ymu3 vss nmos_slvt l=20n nfin=3
Nyu7 ymu3 arm vss vss nmos_slvt l=20n nfin=10 $ start-up hold; 10 fins keep the edge that the pump offset and gain were set with
Nyu4 yu rstub vdd vdd pmos_slvt l=20n nfin=7
Nyu8 yu arm vdd vdd pmos_lvt l=20n nfin=1 $ clears up when pfd_en falls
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
Nyd3 ymd2 xd ymd3 vss nmos_slvt l=20n nfin=3
Nyd7 ymd3 ens vss vss nmos_slvt l=20n nfin=10 $ start-up hold, as Nyu7
Nyd4 yd rstdb vdd vdd pmos_slvt l=20n nfin=7
Nyd8 yd ens vdd vdd pmos_lvt l=20n nfin=1 $ clears dn when pfd_en falls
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
* rstub = rstdb = not(upr and dnr). The third input of each gate is tied off, and with
* it the 3-fin NAND pull-downs set the reset overlap near 14 ps at ss. Shorter pulses
* leave the pump switch gates short of the rails at zero phase error, which raised the
* pump's gain to 1.85 at ss with 4-fin pull-downs.
Nau1 rstub upr amu vss nmos_slvt l=20n nfin=3
Nau2 amu dnr vss vss nmos_slvt l=20n nfin=3
Nau3 rstub vss vss vss nmos_lvt l=20n nfin=1 $ tied off, a load that sets the overlap
Nau4 apu upr vdd vdd pmos_lvt l=20n nfin=1
Nau5 apu dnr vdd vdd pmos_lvt l=20n nfin=1
Nau6 rstub vss apu vdd pmos_lvt l=20n nfin=2 $ tied on, as Nau3
Nad1 rstdb upr amd vss nmos_slvt l=20n nfin=3
Nad2 amd dnr vss vss nmos_slvt l=20n nfin=3
Nad3 rstdb vss vss vss nmos_lvt l=20n nfin=1 $ as Nau3
Nad4 apd upr vdd vdd pmos_lvt l=20n nfin=1
Nad5 apd dnr vdd vdd pmos_lvt l=20n nfin=1
Nad6 rstdb vss apd vdd pmos_lvt l=20n nfin=2 $ as Nau6
Nrup rstu rstub vdd vdd pmos_lvt l=20n nfin=1
Nrun rstu rstub vss vss nmos_lvt l=20n nfin=1
Nrdp rstd rstdb vdd vdd pmos_lvt l=20n nfin=1
Nrdn rstd rstdb vss vss nmos_lvt l=20n nfin=1
Nlu1 upx upr vdd vdd pmos_lvt l=20n nfin=1 $ upx and dnx load upr and dnr equally and
Nlu2 upx upr vss vss nmos_lvt l=20n nfin=1 $ hold the reset overlap near 14 ps at ss
Nld1 dnx dnr vdd vdd pmos_lvt l=20n nfin=1
Nld2 dnx dnr vss vss nmos_lvt l=20n nfin=1

* START-UP HOLD
* pfd_en passes to ens on a falling edge of fb, half a period away from the fb edge
* that the dn flip-flop samples, so the release never races that edge. pfd_en low
* clears ens at once.
Nenp enb pfd_en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb pfd_en vss vss nmos_lvt l=20n nfin=1
Nfsp fbs ckf vdd vdd pmos_lvt l=20n nfin=1
Nfsn fbs ckf vss vss nmos_lvt l=20n nfin=1
Nsx1 xsm1 enb vdd vdd pmos_lvt l=20n nfin=1 $ xs has half a period to charge
Nsx2 xsm2 ens xsm1 vdd pmos_lvt l=20n nfin=1
Nsx3 xs fbs xsm2 vdd pmos_lvt l=20n nfin=1
Nsx4 xs enb vss vss nmos_lvt l=20n nfin=1
Nsx5 xs ens vss vss nmos_lvt l=20n nfin=1
Nsy1 ys pfd_en ysm1 vss nmos_slvt l=20n nfin=2 $ 2 fins beat the keeper at ss
Nsy2 ysm1 fbs ysm2 vss nmos_slvt l=20n nfin=2
Nsy3 ysm2 xs vss vss nmos_slvt l=20n nfin=2
Nsy4 ys pfd_en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins beat the set keeper when pfd_en falls
Nsk1a ksp ens vdd vdd pmos_rvt l=20n nfin=1 $ keepers of two 1-fin rvt devices in series
Nsk1b ys ens ksp vdd pmos_rvt l=20n nfin=1
Nsk2a ys ens ksn vss nmos_rvt l=20n nfin=1
Nsk2b ksn ens vss vss nmos_rvt l=20n nfin=1
Nsop ens ys vdd vdd pmos_lvt l=20n nfin=2 $ drives the 10-fin Nyd7
Nson ens ys vss vss nmos_lvt l=20n nfin=2

* yh repeats the dn flip-flop's set on a light node, so arm rises about 12 ps after
* an fb edge at ss, ahead of a ref edge 15 ps later. yh and yd see the same clean ens
* and xd, so arm never rises without dn.
Nyh1 yh ckf yhm1 vss nmos_slvt l=20n nfin=3 $ 3 fins pull yh down within 8 ps at ss
Nyh2 yhm1 xd yhm2 vss nmos_slvt l=20n nfin=3
Nyh3 yhm2 ens vss vss nmos_slvt l=20n nfin=3
Nyh4 yh ens vdd vdd pmos_lvt l=20n nfin=1

* Latch: arm = not(yh and armb), armb = not(ens and arm)
Nha1 arm yh vdd vdd pmos_slvt l=20n nfin=5 $ lifts Nyu7 before the next ckr edge
Nha2 arm armb vdd vdd pmos_lvt l=20n nfin=1
Nha3 arm yh ham vss nmos_lvt l=20n nfin=1
Nha4 ham armb vss vss nmos_lvt l=20n nfin=1
Nhb1 armb ens vdd vdd pmos_lvt l=20n nfin=1
Nhb2 armb arm vdd vdd pmos_lvt l=20n nfin=1
Nhb3 armb ens hbm vss nmos_lvt l=20n nfin=1
Nhb4 hbm arm vss vss nmos_lvt l=20n nfin=1

* Until armed, xu is discharged while ref is high and fb low. A line shorter than T/2
* arms during a ref pulse, and this keeps that pulse from setting up.
Nxu6 xu armb xhu1 vss nmos_slvt l=20n nfin=2 $ off in operation, so xu shares no charge
Nxu7 xhu1 fbs xhu2 vss nmos_slvt l=20n nfin=2
Nxu8 xhu2 ckr vss vss nmos_slvt l=20n nfin=2

* MATCHING LOADS
* Each hold device on a clock, x or y node has a copy on the other side. A skew of
* 0.05 ps between up and dn moves the pump's offset by 0.2 ps.
Nuh1 yhu ckr yhum1 vss nmos_slvt l=20n nfin=3 $ copy of yh
Nuh2 yhum1 xu yhum2 vss nmos_slvt l=20n nfin=3
Nuh3 yhum2 vdd vss vss nmos_slvt l=20n nfin=3
Nuh4 yhu vdd vdd vdd pmos_lvt l=20n nfin=1
Nuh5 yhx yhu vdd vdd pmos_slvt l=20n nfin=5 $ an inverter, since a device with drain and
Nuh6 yhx yhu vss vss nmos_lvt l=20n nfin=1 $ source on one rail leaves no operating point
Nrsp rfs ckr vdd vdd pmos_lvt l=20n nfin=1 $ copy of fbs and its loads
Nrsn rfs ckr vss vss nmos_lvt l=20n nfin=1
Nrs1 rfx rfs vdd vdd pmos_lvt l=20n nfin=1
Nrs2 rfx rfs vss vss nmos_slvt l=20n nfin=2
Nxd6 xd vss xhd1 vss nmos_slvt l=20n nfin=2 $ copy of the xu discharge
Nxd7 xhd1 rfs xhd2 vss nmos_slvt l=20n nfin=2
Nxd8 xhd2 ckf vss vss nmos_slvt l=20n nfin=2

* WIRE LOAD
Cw_refb refb vss {0.15f*wire}
Cw_ckr ckr vss {0.15f*wire}
Cw_fbb fbb vss {0.15f*wire}
Cw_ckf ckf vss {0.15f*wire}
Cw_xmu1 xmu1 vss {0.15f*wire}
Cw_rstu rstu vss {0.15f*wire}
Cw_xmu2 xmu2 vss {0.15f*wire}
Cw_upr upr vss {0.15f*wire}
Cw_xu xu vss {0.15f*wire}
Cw_yu yu vss {0.15f*wire}
Cw_rstub rstub vss {0.15f*wire}
Cw_ymu1 ymu1 vss {0.15f*wire}
Cw_ymu2 ymu2 vss {0.15f*wire}
Cw_ymu3 ymu3 vss {0.15f*wire}
Cw_arm arm vss {0.15f*wire}
Cw_kup1 kup1 vss {0.15f*wire}
Cw_kup2 kup2 vss {0.15f*wire}
Cw_kun2 kun2 vss {0.15f*wire}
Cw_kun1 kun1 vss {0.15f*wire}
Cw_xmd1 xmd1 vss {0.15f*wire}
Cw_rstd rstd vss {0.15f*wire}
Cw_xmd2 xmd2 vss {0.15f*wire}
Cw_dnr dnr vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_yd yd vss {0.15f*wire}
Cw_rstdb rstdb vss {0.15f*wire}
Cw_ymd1 ymd1 vss {0.15f*wire}
Cw_ymd2 ymd2 vss {0.15f*wire}
Cw_ymd3 ymd3 vss {0.15f*wire}
Cw_ens ens vss {0.15f*wire}
Cw_kdp1 kdp1 vss {0.15f*wire}
Cw_kdp2 kdp2 vss {0.15f*wire}
Cw_kdn2 kdn2 vss {0.15f*wire}
Cw_kdn1 kdn1 vss {0.15f*wire}
Cw_amu amu vss {0.15f*wire}
Cw_apu apu vss {0.15f*wire}
Cw_amd amd vss {0.15f*wire}
Cw_apd apd vss {0.15f*wire}
Cw_upx upx vss {0.15f*wire}
Cw_dnx dnx vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_fbs fbs vss {0.15f*wire}
Cw_xsm1 xsm1 vss {0.15f*wire}
Cw_xsm2 xsm2 vss {0.15f*wire}
Cw_xs xs vss {0.15f*wire}
Cw_ys ys vss {0.15f*wire}
Cw_ysm1 ysm1 vss {0.15f*wire}
Cw_ysm2 ysm2 vss {0.15f*wire}
Cw_ksp ksp vss {0.15f*wire}
Cw_ksn ksn vss {0.15f*wire}
Cw_yh yh vss {0.15f*wire}
Cw_yhm1 yhm1 vss {0.15f*wire}
Cw_yhm2 yhm2 vss {0.15f*wire}
Cw_armb armb vss {0.15f*wire}
Cw_ham ham vss {0.15f*wire}
Cw_hbm hbm vss {0.15f*wire}
Cw_xhu1 xhu1 vss {0.15f*wire}
Cw_xhu2 xhu2 vss {0.15f*wire}
Cw_yhu yhu vss {0.15f*wire}
Cw_yhum1 yhum1 vss {0.15f*wire}
Cw_yhum2 yhum2 vss {0.15f*wire}
Cw_yhx yhx vss {0.15f*wire}
Cw_rfs rfs vss {0.15f*wire}
Cw_rfx rfx vss {0.15f*wire}
Cw_xhd1 xhd1 vss {0.15f*wire}
Cw_xhd2 xhd2 vss {0.15f*wire}
.ends
