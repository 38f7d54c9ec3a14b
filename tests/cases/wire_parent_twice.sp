* out is loaded here and again inside the second cell
.subckt wire_parent_twice in out vdd vss
Xfirst in middle vdd vss wire_cell
Xsecond middle out vdd vss wire_cell_port_loaded
Cw_in in vss {0.15f*wire}
Cw_middle middle vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends
