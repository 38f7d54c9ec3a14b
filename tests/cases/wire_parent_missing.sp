* middle is joined here and loaded nowhere
.subckt wire_parent_missing in out vdd vss
Xfirst in middle vdd vss wire_cell
Xsecond middle out vdd vss wire_cell
Cw_in in vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends
