.subckt wire_parent_clean in out kit_out vdd vss
Xfirst in middle vdd vss wire_cell
Xsecond middle out vdd vss wire_cell
Xkit vss vdd out kit_out INVx1_ASAP7_75t_R
Cw_in in vss {0.15f*wire}
Cw_middle middle vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_kit_out kit_out vss {0.15f*wire}
.ends
