.subckt tap_sampler clk ph1 ph2 ph3 ph4 ph5 q1 q2 q3 q4 q5 vdd vss
* LOCAL CLOCK
Xclock vss vdd clk clk_local BUFx2_ASAP7_75t_R

* SAMPLING FLIP-FLOPS
Xs1 vss vdd clk_local ph1 qn1 DFFHQNx1_ASAP7_75t_R
Xs2 vss vdd clk_local ph2 qn2 DFFHQNx1_ASAP7_75t_R
Xs3 vss vdd clk_local ph3 qn3 DFFHQNx1_ASAP7_75t_R
Xs4 vss vdd clk_local ph4 qn4 DFFHQNx1_ASAP7_75t_R
Xs5 vss vdd clk_local ph5 qn5 DFFHQNx1_ASAP7_75t_R

* OUTPUT INVERTERS
Xi1 vss vdd qn1 q1 INVx1_ASAP7_75t_R
Xi2 vss vdd qn2 q2 INVx1_ASAP7_75t_R
Xi3 vss vdd qn3 q3 INVx1_ASAP7_75t_R
Xi4 vss vdd qn4 q4 INVx1_ASAP7_75t_R
Xi5 vss vdd qn5 q5 INVx1_ASAP7_75t_R

* WIRE
Cw_clk_local clk_local vss {0.15f*wire}
Cw_qn1 qn1 vss {0.15f*wire}
Cw_qn2 qn2 vss {0.15f*wire}
Cw_qn3 qn3 vss {0.15f*wire}
Cw_qn4 qn4 vss {0.15f*wire}
Cw_qn5 qn5 vss {0.15f*wire}
.ends
