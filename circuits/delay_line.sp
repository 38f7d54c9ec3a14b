.subckt delay_line in_p in_n tap0 tap1 tap2 tap3 tap4 tap5 vbn vbp c0 c1 c2 c3 vdd vss
* CELLS
Xinput in_p in_n p0 n0 tap0 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xcell1 p0 n0 p1 n1 tap1 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xcell2 p1 n1 p2 n2 tap2 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xcell3 p2 n2 p3 n3 tap3 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xcell4 p3 n3 p4 n4 tap4 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xcell5 p4 n4 p5 n5 tap5 vbn vbp c0 c1 c2 c3 vdd vss delay_cell
Xoutput p5 n5 p6 n6 tap6 vbn vbp c0 c1 c2 c3 vdd vss delay_cell

* END LOAD
* The output dummy's outputs carry a next cell's input gates. Left bare, they let cell 5 run 1 to
* 2 ps slow, and the last spacing was 0.9 (tt) to 1.6 ps (ff) long at 4 GHz. A second dummy cell
* in their place lengthened the line by 4 to 5% and took ph5's duty down to 46.5% (ff, line 2% short
* of one period).
Nep vdd p6 vdd vdd pmos_lvt l=20n nfin=8
Nen vss p6 vss vss nmos_lvt l=20n nfin=6
Nfp vdd n6 vdd vdd pmos_lvt l=20n nfin=8
Nfn vss n6 vss vss nmos_lvt l=20n nfin=6

* WIRE
Cw_p0 p0 vss {0.15f*wire}
Cw_n0 n0 vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_p4 p4 vss {0.15f*wire}
Cw_n4 n4 vss {0.15f*wire}
Cw_p5 p5 vss {0.15f*wire}
Cw_n5 n5 vss {0.15f*wire}
Cw_p6 p6 vss {0.15f*wire}
Cw_n6 n6 vss {0.15f*wire}
Cw_tap6 tap6 vss {0.15f*wire}
.ends
