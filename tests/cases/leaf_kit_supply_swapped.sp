.subckt leaf_kit_supply_swapped d clk qn vdd vss
* ports in the order D CLK QN VDD VSS, where the kit's order is VSS VDD CLK D QN
X1 d clk qn vdd vss DFFHQNx1_ASAP7_75t_R
.ends
