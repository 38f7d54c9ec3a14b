.subckt dll_analog ref c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 vctl clk_logic lo hi q1 q2 q3 q4 q5 vdd vss

* REFERENCE AND LINE
Xref ref ref_p ref_n ref_clk vdd vss ref_buffer
Xline ref_p ref_n tap0 tap1 tap2 tap3 tap4 tap5 vbn vbp c0 c1 c2 c3 vdd vss delay_line
Xbias vctl vbn vbp vdd vss line_bias

* PHASE BUFFERS
Xbuf0 tap0 ph0 vdd vss phase_buffer
Xbuf1 tap1 ph1 vdd vss phase_buffer
Xbuf2 tap2 ph2 vdd vss phase_buffer
Xbuf3 tap3 ph3 vdd vss phase_buffer
Xbuf4 tap4 ph4 vdd vss phase_buffer
Xbuf5 tap5 ph5 vdd vss phase_buffer

* SAMPLING-SWITCH LOADS
C0 ph0 vss {10f*cpas}
C1 ph1 vss {10f*cpas}
C2 ph2 vss {10f*cpas}
C3 ph3 vss {10f*cpas}
C4 ph4 vss {10f*cpas}
C5 ph5 vss {10f*cpas}

* PHASE LOAD DUMMIES
* Every phase sees one PFD input (a 2-fin inverter into a 3-fin one, as inside pfd) and one
* sampler input. ph0 and ph5 carry the real PFD inputs, ph1 to ph5 the sampler's flip-flops
* and ph0 its clock buffer.
Ndp1a dpa1 ph1 vdd vdd pmos_lvt l=20n nfin=2
Ndn1a dpa1 ph1 vss vss nmos_lvt l=20n nfin=2
Ndp1b dpb1 dpa1 vdd vdd pmos_lvt l=20n nfin=3
Ndn1b dpb1 dpa1 vss vss nmos_lvt l=20n nfin=3
Ndp2a dpa2 ph2 vdd vdd pmos_lvt l=20n nfin=2
Ndn2a dpa2 ph2 vss vss nmos_lvt l=20n nfin=2
Ndp2b dpb2 dpa2 vdd vdd pmos_lvt l=20n nfin=3
Ndn2b dpb2 dpa2 vss vss nmos_lvt l=20n nfin=3
Ndp3a dpa3 ph3 vdd vdd pmos_lvt l=20n nfin=2
Ndn3a dpa3 ph3 vss vss nmos_lvt l=20n nfin=2
Ndp3b dpb3 dpa3 vdd vdd pmos_lvt l=20n nfin=3
Ndn3b dpb3 dpa3 vss vss nmos_lvt l=20n nfin=3
Ndp4a dpa4 ph4 vdd vdd pmos_lvt l=20n nfin=2
Ndn4a dpa4 ph4 vss vss nmos_lvt l=20n nfin=2
Ndp4b dpb4 dpa4 vdd vdd pmos_lvt l=20n nfin=3
Ndn4b dpb4 dpa4 vss vss nmos_lvt l=20n nfin=3

* LOOP
Xpfd ph0 ph5 pfd_en up dn vdd vss pfd
Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss charge_pump
Cloop vctl vss {120f*cpas} $ with 4 to 19 pump units, centres the longest and shortest bands' loop gain

* LOGIC INTERFACE
Xdiv ref_clk clk_logic vdd vss tspc_div8
Xwindow vctl clk_logic lo hi vdd vss window_comparator
Xsampler ph0 ph1 ph2 ph3 ph4 ph5 q1 q2 q3 q4 q5 vdd vss tap_sampler

* WIRE
* The top of the IP also loads its own ports, so the benches add no wire on them.
Cw_ref ref vss {0.15f*wire}
Cw_ref_p ref_p vss {0.15f*wire}
Cw_ref_n ref_n vss {0.15f*wire}
Cw_ref_clk ref_clk vss {0.15f*wire}
Cw_tap0 tap0 vss {0.15f*wire}
Cw_tap1 tap1 vss {0.15f*wire}
Cw_tap2 tap2 vss {0.15f*wire}
Cw_tap3 tap3 vss {0.15f*wire}
Cw_tap4 tap4 vss {0.15f*wire}
Cw_tap5 tap5 vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_ph0 ph0 vss {0.15f*wire}
Cw_ph1 ph1 vss {0.15f*wire}
Cw_ph2 ph2 vss {0.15f*wire}
Cw_ph3 ph3 vss {0.15f*wire}
Cw_ph4 ph4 vss {0.15f*wire}
Cw_ph5 ph5 vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_vctl vctl vss {0.15f*wire}
Cw_dpa1 dpa1 vss {0.15f*wire}
Cw_dpa2 dpa2 vss {0.15f*wire}
Cw_dpa3 dpa3 vss {0.15f*wire}
Cw_dpa4 dpa4 vss {0.15f*wire}
Cw_dpb1 dpb1 vss {0.15f*wire}
Cw_dpb2 dpb2 vss {0.15f*wire}
Cw_dpb3 dpb3 vss {0.15f*wire}
Cw_dpb4 dpb4 vss {0.15f*wire}
Cw_clk_logic clk_logic vss {0.15f*wire}
Cw_lo lo vss {0.15f*wire}
Cw_hi hi vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_q4 q4 vss {0.15f*wire}
Cw_q5 q5 vss {0.15f*wire}
Cw_c0 c0 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_icp0 icp0 vss {0.15f*wire}
Cw_icp1 icp1 vss {0.15f*wire}
Cw_icp2 icp2 vss {0.15f*wire}
Cw_icp3 icp3 vss {0.15f*wire}
Cw_preset preset vss {0.15f*wire}
Cw_pfd_en pfd_en vss {0.15f*wire}
.ends
