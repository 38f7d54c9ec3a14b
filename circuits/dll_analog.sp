.subckt dll_analog ref c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 vctl clk_logic lo hi q1 q2 q3 q4 vdd vss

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

* LOOP
Xpfd ph0 ph5 pfd_en up dn vdd vss pfd
Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss charge_pump
Cloop vctl vss {60f*cpas}

* LOGIC INTERFACE
Xdiv ref_clk clk_logic vdd vss tspc_div8
Xwindow vctl clk_logic lo hi vdd vss window_comparator
Xsampler ph0 ph1 ph2 ph3 ph4 q1 q2 q3 q4 vdd vss tap_sampler

* WIRE
Cw_ref_p ref_p vss {0.15f*wire}
Cw_ref_n ref_n vss {0.15f*wire}
Cw_ref_clk ref_clk vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_vctl vctl vss {0.15f*wire}
.ends
