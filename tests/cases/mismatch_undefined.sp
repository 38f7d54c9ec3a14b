.subckt top in out vdd vss
Xa in out vdd vss missing_cell
.ends top
