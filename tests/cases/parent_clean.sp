.subckt parent_clean in out vdd vss
Xcell in mid vdd vss phase_buffer
Xnext mid out vdd vss phase_buffer
Cload out vss {10f*cpas}
Cw_mid mid vss {0.15f*wire}
.ends
