.subckt window_comparator vctl clk lo hi vdd vss
* THRESHOLD LADDER
R75 vdd ref75 {200k*rpas} $ 0.9 uA through the ladder
Rmid ref75 mid {200k*rpas}
R50 mid ref25 {200k*rpas}
R25 ref25 vss {200k*rpas}
C75 ref75 vss {20f*cpas} $ holds the thresholds against latch kickback
C25 ref25 vss {20f*cpas}

* BIAS
Rbn vdd nbias {600k*rpas} $ about 0.7 uA a leg
Nbn nbias nbias vss vss nmos_lvt l=20n nfin=1
Rbp pbias vss {600k*rpas}
Nbp pbias pbias vdd vdd pmos_lvt l=20n nfin=1

* HIGH PREAMPLIFIER
* An n-type pair, since the 75% input sits near the top rail.
Nht htail nbias vss vss nmos_lvt l=20n nfin=1 $ 0.7 uA tail, enough for a 2 ns clock
Nh1 hpa vctl htail vss nmos_lvt l=20n nfin=2
Nh2 hpb ref75 htail vss nmos_lvt l=20n nfin=2
Rh1 vdd hpa {600k*rpas} $ 0.2 V drop, gain near 5, latch input near vdd - 0.2 V
Rh2 vdd hpb {600k*rpas}

* HIGH LATCH
* Small StrongARM latch, since the decision has a whole clock and vctl moves slowly.
Nhk hk clk vss vss nmos_lvt l=20n nfin=2
Nhia hda hpb hk vss nmos_lvt l=20n nfin=2
Nhib hdb hpa hk vss nmos_lvt l=20n nfin=2
Nhxa hsa hsb hda vss nmos_lvt l=20n nfin=1
Nhxb hsb hsa hdb vss nmos_lvt l=20n nfin=1
Nhpa hsa hsb vdd vdd pmos_lvt l=20n nfin=1
Nhpb hsb hsa vdd vdd pmos_lvt l=20n nfin=1
Nhra hsa clk vdd vdd pmos_lvt l=20n nfin=1
Nhrb hsb clk vdd vdd pmos_lvt l=20n nfin=1
Nhrc hda clk vdd vdd pmos_lvt l=20n nfin=1
Nhrd hdb clk vdd vdd pmos_lvt l=20n nfin=1

* HIGH HOLD
* The latch drives inverters, because a hold latch on hsa and hsb loads them unevenly by its state
* and so pulls each decision towards the last one.
* NOR latch, set by hsan high and cleared by hsbn high, so hi holds while the latch resets.
Nhip hsan hsa vdd vdd pmos_lvt l=20n nfin=1
Nhin hsan hsa vss vss nmos_lvt l=20n nfin=1
Nhjp hsbn hsb vdd vdd pmos_lvt l=20n nfin=1
Nhjn hsbn hsb vss vss nmos_lvt l=20n nfin=1
Nhn1n hi hsbn vss vss nmos_lvt l=20n nfin=1
Nhn2n hi hib vss vss nmos_lvt l=20n nfin=1
Nhn1p hi hsbn hm vdd pmos_lvt l=20n nfin=1
Nhn2p hm hib vdd vdd pmos_lvt l=20n nfin=1
Nhn3n hib hsan vss vss nmos_lvt l=20n nfin=1
Nhn4n hib hi vss vss nmos_lvt l=20n nfin=1
Nhn3p hib hsan hn vdd pmos_lvt l=20n nfin=1
Nhn4p hn hi vdd vdd pmos_lvt l=20n nfin=1

* LOW PREAMPLIFIER
* A p-type pair, since the 25% input sits near the bottom rail.
Nlt ltail pbias vdd vdd pmos_lvt l=20n nfin=1
Nl1 lpa vctl ltail vdd pmos_lvt l=20n nfin=2
Nl2 lpb ref25 ltail vdd pmos_lvt l=20n nfin=2
Rl1 lpa vss {600k*rpas} $ latch input near 0.2 V
Rl2 lpb vss {600k*rpas}

* CLOCK INVERTER
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nckn clkb clk vss vss nmos_lvt l=20n nfin=1

* LOW LATCH
* Mirror of the high latch, reset low while clk is low.
Nlk lk clkb vdd vdd pmos_lvt l=20n nfin=2
Nlia lda lpb lk vdd pmos_lvt l=20n nfin=2
Nlib ldb lpa lk vdd pmos_lvt l=20n nfin=2
Nlxa lsa lsb lda vdd pmos_lvt l=20n nfin=1
Nlxb lsb lsa ldb vdd pmos_lvt l=20n nfin=1
Nlna lsa lsb vss vss nmos_lvt l=20n nfin=1
Nlnb lsb lsa vss vss nmos_lvt l=20n nfin=1
Nlra lsa clkb vss vss nmos_lvt l=20n nfin=1
Nlrb lsb clkb vss vss nmos_lvt l=20n nfin=1
Nlrc lda clkb vss vss nmos_lvt l=20n nfin=1
Nlrd ldb clkb vss vss nmos_lvt l=20n nfin=1

* LOW HOLD
* NAND latch behind inverters as on the high side, set by lsan low and cleared by lsbn low.
Nlip lsan lsa vdd vdd pmos_lvt l=20n nfin=1
Nlin lsan lsa vss vss nmos_lvt l=20n nfin=1
Nljp lsbn lsb vdd vdd pmos_lvt l=20n nfin=1
Nljn lsbn lsb vss vss nmos_lvt l=20n nfin=1
Nln1p lo lsan vdd vdd pmos_lvt l=20n nfin=1
Nln2p lo lob vdd vdd pmos_lvt l=20n nfin=1
Nln1n lo lsan lm vss nmos_lvt l=20n nfin=1
Nln2n lm lob vss vss nmos_lvt l=20n nfin=1
Nln3p lob lsbn vdd vdd pmos_lvt l=20n nfin=1
Nln4p lob lo vdd vdd pmos_lvt l=20n nfin=1
Nln3n lob lsbn ln vss nmos_lvt l=20n nfin=1
Nln4n ln lo vss vss nmos_lvt l=20n nfin=1

* WIRE
Cw_ref75 ref75 vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_ref25 ref25 vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_htail htail vss {0.15f*wire}
Cw_hpa hpa vss {0.15f*wire}
Cw_hpb hpb vss {0.15f*wire}
Cw_hk hk vss {0.15f*wire}
Cw_hda hda vss {0.15f*wire}
Cw_hdb hdb vss {0.15f*wire}
Cw_hsa hsa vss {0.15f*wire}
Cw_hsb hsb vss {0.15f*wire}
Cw_hsan hsan vss {0.15f*wire}
Cw_hsbn hsbn vss {0.15f*wire}
Cw_hib hib vss {0.15f*wire}
Cw_hm hm vss {0.15f*wire}
Cw_hn hn vss {0.15f*wire}
Cw_ltail ltail vss {0.15f*wire}
Cw_lpa lpa vss {0.15f*wire}
Cw_lpb lpb vss {0.15f*wire}
Cw_clkb clkb vss {0.15f*wire}
Cw_lk lk vss {0.15f*wire}
Cw_lda lda vss {0.15f*wire}
Cw_ldb ldb vss {0.15f*wire}
Cw_lsa lsa vss {0.15f*wire}
Cw_lsb lsb vss {0.15f*wire}
Cw_lsan lsan vss {0.15f*wire}
Cw_lsbn lsbn vss {0.15f*wire}
Cw_lob lob vss {0.15f*wire}
Cw_lm lm vss {0.15f*wire}
Cw_ln ln vss {0.15f*wire}
.ends
