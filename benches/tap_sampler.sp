tap sampler at 4 GHz with duty and tap offsets, and the line short and long
* KLU, because the default solver takes 2.6 times the Newton iterations and 4.5 times the CPU
* time on the kit flip-flops' extracted networks (this bench at tt).
.option method=trap klu

* PHASE SOURCES
* Each phase is a 250 ps trapezoid with 15 ps edges, as pulse(0 vdd delay 15p 15p width 250p), but
* written as a behavioural source. The 48 pulse sources set 227 breakpoints, and ngspice cut its
* step to a tenth after each one, which doubled the time points.
.func phase(delay, width) {vdd*u(time-delay)*max(0, min(1, min(cycle(delay)/15p, (30p+width-cycle(delay))/15p)))}
.func cycle(delay) {time-delay-250p*floor((time-delay)/250p)}

* SUPPLY
Vdd vdd 0 {vdd}
Vs1 vdd_case1 0 {vdd}

* CASE 1 D47 LATE
B1_0 s1_0 0 v = phase(0p, 102.5p)
R1_0 s1_0 ph1_0 100
B1_1 s1_1 0 v = phase(56p, 102.5p)
R1_1 s1_1 ph1_1 100
B1_2 s1_2 0 v = phase(106p, 102.5p)
R1_2 s1_2 ph1_2 100
B1_3 s1_3 0 v = phase(156p, 102.5p)
R1_3 s1_3 ph1_3 100
B1_4 s1_4 0 v = phase(206p, 102.5p)
R1_4 s1_4 ph1_4 100
B1_5 s1_5 0 v = phase(6p, 102.5p)
R1_5 s1_5 ph1_5 100
X1 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 q1_1 q1_2 q1_3 q1_4 q1_5 vdd_case1 0 tap_sampler
Cq1_1 q1_1 0 1f
Cq1_2 q1_2 0 1f
Cq1_3 q1_3 0 1f
Cq1_4 q1_4 0 1f
Cq1_5 q1_5 0 1f

* CASE 2 D47 EARLY
B2_0 s2_0 0 v = phase(0p, 102.5p)
R2_0 s2_0 ph2_0 100
B2_1 s2_1 0 v = phase(44p, 102.5p)
R2_1 s2_1 ph2_1 100
B2_2 s2_2 0 v = phase(94p, 102.5p)
R2_2 s2_2 ph2_2 100
B2_3 s2_3 0 v = phase(144p, 102.5p)
R2_3 s2_3 ph2_3 100
B2_4 s2_4 0 v = phase(194p, 102.5p)
R2_4 s2_4 ph2_4 100
B2_5 s2_5 0 v = phase(244p, 102.5p)
R2_5 s2_5 ph2_5 100
X2 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 q2_1 q2_2 q2_3 q2_4 q2_5 vdd 0 tap_sampler
Cq2_1 q2_1 0 1f
Cq2_2 q2_2 0 1f
Cq2_3 q2_3 0 1f
Cq2_4 q2_4 0 1f
Cq2_5 q2_5 0 1f

* CASE 3 D53 LATE
B3_0 s3_0 0 v = phase(0p, 117.5p)
R3_0 s3_0 ph3_0 100
B3_1 s3_1 0 v = phase(56p, 117.5p)
R3_1 s3_1 ph3_1 100
B3_2 s3_2 0 v = phase(106p, 117.5p)
R3_2 s3_2 ph3_2 100
B3_3 s3_3 0 v = phase(156p, 117.5p)
R3_3 s3_3 ph3_3 100
B3_4 s3_4 0 v = phase(206p, 117.5p)
R3_4 s3_4 ph3_4 100
B3_5 s3_5 0 v = phase(6p, 117.5p)
R3_5 s3_5 ph3_5 100
X3 ph3_0 ph3_1 ph3_2 ph3_3 ph3_4 ph3_5 q3_1 q3_2 q3_3 q3_4 q3_5 vdd 0 tap_sampler
Cq3_1 q3_1 0 1f
Cq3_2 q3_2 0 1f
Cq3_3 q3_3 0 1f
Cq3_4 q3_4 0 1f
Cq3_5 q3_5 0 1f

* CASE 4 D53 EARLY
B4_0 s4_0 0 v = phase(0p, 117.5p)
R4_0 s4_0 ph4_0 100
B4_1 s4_1 0 v = phase(44p, 117.5p)
R4_1 s4_1 ph4_1 100
B4_2 s4_2 0 v = phase(94p, 117.5p)
R4_2 s4_2 ph4_2 100
B4_3 s4_3 0 v = phase(144p, 117.5p)
R4_3 s4_3 ph4_3 100
B4_4 s4_4 0 v = phase(194p, 117.5p)
R4_4 s4_4 ph4_4 100
B4_5 s4_5 0 v = phase(244p, 117.5p)
R4_5 s4_5 ph4_5 100
X4 ph4_0 ph4_1 ph4_2 ph4_3 ph4_4 ph4_5 q4_1 q4_2 q4_3 q4_4 q4_5 vdd 0 tap_sampler
Cq4_1 q4_1 0 1f
Cq4_2 q4_2 0 1f
Cq4_3 q4_3 0 1f
Cq4_4 q4_4 0 1f
Cq4_5 q4_5 0 1f

* CASE 5 D47 SPLIT
B5_0 s5_0 0 v = phase(0p, 102.5p)
R5_0 s5_0 ph5_0 100
B5_1 s5_1 0 v = phase(50p, 102.5p)
R5_1 s5_1 ph5_1 100
B5_2 s5_2 0 v = phase(106p, 102.5p)
R5_2 s5_2 ph5_2 100
B5_3 s5_3 0 v = phase(150p, 102.5p)
R5_3 s5_3 ph5_3 100
B5_4 s5_4 0 v = phase(194p, 102.5p)
R5_4 s5_4 ph5_4 100
B5_5 s5_5 0 v = phase(0p, 102.5p)
R5_5 s5_5 ph5_5 100
X5 ph5_0 ph5_1 ph5_2 ph5_3 ph5_4 ph5_5 q5_1 q5_2 q5_3 q5_4 q5_5 vdd 0 tap_sampler
Cq5_1 q5_1 0 1f
Cq5_2 q5_2 0 1f
Cq5_3 q5_3 0 1f
Cq5_4 q5_4 0 1f
Cq5_5 q5_5 0 1f

* CASE 6 D53 SPLIT
B6_0 s6_0 0 v = phase(0p, 117.5p)
R6_0 s6_0 ph6_0 100
B6_1 s6_1 0 v = phase(50p, 117.5p)
R6_1 s6_1 ph6_1 100
B6_2 s6_2 0 v = phase(106p, 117.5p)
R6_2 s6_2 ph6_2 100
B6_3 s6_3 0 v = phase(150p, 117.5p)
R6_3 s6_3 ph6_3 100
B6_4 s6_4 0 v = phase(194p, 117.5p)
R6_4 s6_4 ph6_4 100
B6_5 s6_5 0 v = phase(0p, 117.5p)
R6_5 s6_5 ph6_5 100
X6 ph6_0 ph6_1 ph6_2 ph6_3 ph6_4 ph6_5 q6_1 q6_2 q6_3 q6_4 q6_5 vdd 0 tap_sampler
Cq6_1 q6_1 0 1f
Cq6_2 q6_2 0 1f
Cq6_3 q6_3 0 1f
Cq6_4 q6_4 0 1f
Cq6_5 q6_5 0 1f

* CASE 7 LINE SHORT, 0.8 T, D47
* ph1 to ph5 at 0.16 T steps, so ph5 is high at the sampling edge.
B7_0 s7_0 0 v = phase(0p, 102.5p)
R7_0 s7_0 ph7_0 100
B7_1 s7_1 0 v = phase(40p, 102.5p)
R7_1 s7_1 ph7_1 100
B7_2 s7_2 0 v = phase(80p, 102.5p)
R7_2 s7_2 ph7_2 100
B7_3 s7_3 0 v = phase(120p, 102.5p)
R7_3 s7_3 ph7_3 100
B7_4 s7_4 0 v = phase(160p, 102.5p)
R7_4 s7_4 ph7_4 100
B7_5 s7_5 0 v = phase(200p, 102.5p)
R7_5 s7_5 ph7_5 100
X7 ph7_0 ph7_1 ph7_2 ph7_3 ph7_4 ph7_5 q7_1 q7_2 q7_3 q7_4 q7_5 vdd 0 tap_sampler
Cq7_1 q7_1 0 1f
Cq7_2 q7_2 0 1f
Cq7_3 q7_3 0 1f
Cq7_4 q7_4 0 1f
Cq7_5 q7_5 0 1f

* CASE 8 LINE LONG, 1.2 T, D53
* ph1 to ph5 at 0.24 T steps, so ph5 is low and ph4 has just risen at the sampling edge.
B8_0 s8_0 0 v = phase(0p, 117.5p)
R8_0 s8_0 ph8_0 100
B8_1 s8_1 0 v = phase(60p, 117.5p)
R8_1 s8_1 ph8_1 100
B8_2 s8_2 0 v = phase(120p, 117.5p)
R8_2 s8_2 ph8_2 100
B8_3 s8_3 0 v = phase(180p, 117.5p)
R8_3 s8_3 ph8_3 100
B8_4 s8_4 0 v = phase(240p, 117.5p)
R8_4 s8_4 ph8_4 100
B8_5 s8_5 0 v = phase(50p, 117.5p)
R8_5 s8_5 ph8_5 100
X8 ph8_0 ph8_1 ph8_2 ph8_3 ph8_4 ph8_5 q8_1 q8_2 q8_3 q8_4 q8_5 vdd 0 tap_sampler
Cq8_1 q8_1 0 1f
Cq8_2 q8_2 0 1f
Cq8_3 q8_3 0 1f
Cq8_4 q8_4 0 1f
Cq8_5 q8_5 0 1f

* PARENT WIRE
Cw_q1_1 q1_1 0 {0.15f*wire}
Cw_q1_2 q1_2 0 {0.15f*wire}
Cw_q1_3 q1_3 0 {0.15f*wire}
Cw_q1_4 q1_4 0 {0.15f*wire}
Cw_q1_5 q1_5 0 {0.15f*wire}
Cw_q2_1 q2_1 0 {0.15f*wire}
Cw_q2_2 q2_2 0 {0.15f*wire}
Cw_q2_3 q2_3 0 {0.15f*wire}
Cw_q2_4 q2_4 0 {0.15f*wire}
Cw_q2_5 q2_5 0 {0.15f*wire}
Cw_q3_1 q3_1 0 {0.15f*wire}
Cw_q3_2 q3_2 0 {0.15f*wire}
Cw_q3_3 q3_3 0 {0.15f*wire}
Cw_q3_4 q3_4 0 {0.15f*wire}
Cw_q3_5 q3_5 0 {0.15f*wire}
Cw_q4_1 q4_1 0 {0.15f*wire}
Cw_q4_2 q4_2 0 {0.15f*wire}
Cw_q4_3 q4_3 0 {0.15f*wire}
Cw_q4_4 q4_4 0 {0.15f*wire}
Cw_q4_5 q4_5 0 {0.15f*wire}
Cw_q5_1 q5_1 0 {0.15f*wire}
Cw_q5_2 q5_2 0 {0.15f*wire}
Cw_q5_3 q5_3 0 {0.15f*wire}
Cw_q5_4 q5_4 0 {0.15f*wire}
Cw_q5_5 q5_5 0 {0.15f*wire}
Cw_q6_1 q6_1 0 {0.15f*wire}
Cw_q6_2 q6_2 0 {0.15f*wire}
Cw_q6_3 q6_3 0 {0.15f*wire}
Cw_q6_4 q6_4 0 {0.15f*wire}
Cw_q6_5 q6_5 0 {0.15f*wire}
Cw_q7_1 q7_1 0 {0.15f*wire}
Cw_q7_2 q7_2 0 {0.15f*wire}
Cw_q7_3 q7_3 0 {0.15f*wire}
Cw_q7_4 q7_4 0 {0.15f*wire}
Cw_q7_5 q7_5 0 {0.15f*wire}
Cw_q8_1 q8_1 0 {0.15f*wire}
Cw_q8_2 q8_2 0 {0.15f*wire}
Cw_q8_3 q8_3 0 {0.15f*wire}
Cw_q8_4 q8_4 0 {0.15f*wire}
Cw_q8_5 q8_5 0 {0.15f*wire}

* The kit flip-flops can defeat the operating point, so the run starts from zero.
.tran 1p 662.5p uic
.meas tran finished find v(vdd) at=660p

* READS
* Each case is read 200 ps after its second sampling edge (257.5 ps), where q leaves its start-up
* value and takes over 125 ps to settle at ss, and 150 ps after its third (507.5 ps), where q holds.

.meas tran v1_1_2 find v(q1_1) at=457.5p
.meas tran v1_2_2 find v(q1_2) at=457.5p
.meas tran v1_3_2 find v(q1_3) at=457.5p
.meas tran v1_4_2 find v(q1_4) at=457.5p
.meas tran v1_5_2 find v(q1_5) at=457.5p
.meas tran v1_1_3 find v(q1_1) at=657.5p
.meas tran v1_2_3 find v(q1_2) at=657.5p
.meas tran v1_3_3 find v(q1_3) at=657.5p
.meas tran v1_4_3 find v(q1_4) at=657.5p
.meas tran v1_5_3 find v(q1_5) at=657.5p
.meas tran d47_late_q1 param='v1_1_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q2 param='v1_2_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q3 param='v1_3_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q4 param='v1_4_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q5 param='v1_5_3>vdd/2 ? 1 : 0'
.meas tran ok1 param='(v1_1_2<vdd/2 && v1_2_2<vdd/2 && v1_4_2>vdd/2 && v1_1_3<vdd/2 && v1_2_3<vdd/2 && v1_4_3>vdd/2) ? 1 : 0'

.meas tran v2_1_2 find v(q2_1) at=457.5p
.meas tran v2_2_2 find v(q2_2) at=457.5p
.meas tran v2_3_2 find v(q2_3) at=457.5p
.meas tran v2_4_2 find v(q2_4) at=457.5p
.meas tran v2_5_2 find v(q2_5) at=457.5p
.meas tran v2_1_3 find v(q2_1) at=657.5p
.meas tran v2_2_3 find v(q2_2) at=657.5p
.meas tran v2_3_3 find v(q2_3) at=657.5p
.meas tran v2_4_3 find v(q2_4) at=657.5p
.meas tran v2_5_3 find v(q2_5) at=657.5p
.meas tran d47_early_q1 param='v2_1_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q2 param='v2_2_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q3 param='v2_3_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q4 param='v2_4_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q5 param='v2_5_3>vdd/2 ? 1 : 0'
.meas tran ok2 param='(v2_1_2<vdd/2 && v2_2_2<vdd/2 && v2_4_2>vdd/2 && v2_1_3<vdd/2 && v2_2_3<vdd/2 && v2_4_3>vdd/2) ? 1 : 0'

.meas tran v3_1_2 find v(q3_1) at=457.5p
.meas tran v3_2_2 find v(q3_2) at=457.5p
.meas tran v3_3_2 find v(q3_3) at=457.5p
.meas tran v3_4_2 find v(q3_4) at=457.5p
.meas tran v3_5_2 find v(q3_5) at=457.5p
.meas tran v3_1_3 find v(q3_1) at=657.5p
.meas tran v3_2_3 find v(q3_2) at=657.5p
.meas tran v3_3_3 find v(q3_3) at=657.5p
.meas tran v3_4_3 find v(q3_4) at=657.5p
.meas tran v3_5_3 find v(q3_5) at=657.5p
.meas tran d53_late_q1 param='v3_1_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q2 param='v3_2_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q3 param='v3_3_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q4 param='v3_4_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q5 param='v3_5_3>vdd/2 ? 1 : 0'
.meas tran ok3 param='(v3_1_2<vdd/2 && v3_2_2<vdd/2 && v3_4_2>vdd/2 && v3_1_3<vdd/2 && v3_2_3<vdd/2 && v3_4_3>vdd/2) ? 1 : 0'

.meas tran v4_1_2 find v(q4_1) at=457.5p
.meas tran v4_2_2 find v(q4_2) at=457.5p
.meas tran v4_3_2 find v(q4_3) at=457.5p
.meas tran v4_4_2 find v(q4_4) at=457.5p
.meas tran v4_5_2 find v(q4_5) at=457.5p
.meas tran v4_1_3 find v(q4_1) at=657.5p
.meas tran v4_2_3 find v(q4_2) at=657.5p
.meas tran v4_3_3 find v(q4_3) at=657.5p
.meas tran v4_4_3 find v(q4_4) at=657.5p
.meas tran v4_5_3 find v(q4_5) at=657.5p
.meas tran d53_early_q1 param='v4_1_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q2 param='v4_2_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q3 param='v4_3_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q4 param='v4_4_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q5 param='v4_5_3>vdd/2 ? 1 : 0'
.meas tran ok4 param='(v4_1_2<vdd/2 && v4_2_2<vdd/2 && v4_4_2>vdd/2 && v4_1_3<vdd/2 && v4_2_3<vdd/2 && v4_4_3>vdd/2) ? 1 : 0'

.meas tran v5_1_2 find v(q5_1) at=457.5p
.meas tran v5_2_2 find v(q5_2) at=457.5p
.meas tran v5_3_2 find v(q5_3) at=457.5p
.meas tran v5_4_2 find v(q5_4) at=457.5p
.meas tran v5_5_2 find v(q5_5) at=457.5p
.meas tran v5_1_3 find v(q5_1) at=657.5p
.meas tran v5_2_3 find v(q5_2) at=657.5p
.meas tran v5_3_3 find v(q5_3) at=657.5p
.meas tran v5_4_3 find v(q5_4) at=657.5p
.meas tran v5_5_3 find v(q5_5) at=657.5p
.meas tran d47_split_q1 param='v5_1_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q2 param='v5_2_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q3 param='v5_3_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q4 param='v5_4_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q5 param='v5_5_3>vdd/2 ? 1 : 0'
.meas tran ok5 param='(v5_1_2<vdd/2 && v5_2_2<vdd/2 && v5_4_2>vdd/2 && v5_1_3<vdd/2 && v5_2_3<vdd/2 && v5_4_3>vdd/2) ? 1 : 0'

.meas tran v6_1_2 find v(q6_1) at=457.5p
.meas tran v6_2_2 find v(q6_2) at=457.5p
.meas tran v6_3_2 find v(q6_3) at=457.5p
.meas tran v6_4_2 find v(q6_4) at=457.5p
.meas tran v6_5_2 find v(q6_5) at=457.5p
.meas tran v6_1_3 find v(q6_1) at=657.5p
.meas tran v6_2_3 find v(q6_2) at=657.5p
.meas tran v6_3_3 find v(q6_3) at=657.5p
.meas tran v6_4_3 find v(q6_4) at=657.5p
.meas tran v6_5_3 find v(q6_5) at=657.5p
.meas tran d53_split_q1 param='v6_1_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q2 param='v6_2_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q3 param='v6_3_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q4 param='v6_4_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q5 param='v6_5_3>vdd/2 ? 1 : 0'
.meas tran ok6 param='(v6_1_2<vdd/2 && v6_2_2<vdd/2 && v6_4_2>vdd/2 && v6_1_3<vdd/2 && v6_2_3<vdd/2 && v6_4_3>vdd/2) ? 1 : 0'

.meas tran v7_1_2 find v(q7_1) at=457.5p
.meas tran v7_2_2 find v(q7_2) at=457.5p
.meas tran v7_3_2 find v(q7_3) at=457.5p
.meas tran v7_4_2 find v(q7_4) at=457.5p
.meas tran v7_5_2 find v(q7_5) at=457.5p
.meas tran v7_1_3 find v(q7_1) at=657.5p
.meas tran v7_2_3 find v(q7_2) at=657.5p
.meas tran v7_3_3 find v(q7_3) at=657.5p
.meas tran v7_4_3 find v(q7_4) at=657.5p
.meas tran v7_5_3 find v(q7_5) at=657.5p
.meas tran short_q1 param='v7_1_3>vdd/2 ? 1 : 0'
.meas tran short_q2 param='v7_2_3>vdd/2 ? 1 : 0'
.meas tran short_q3 param='v7_3_3>vdd/2 ? 1 : 0'
.meas tran short_q4 param='v7_4_3>vdd/2 ? 1 : 0'
.meas tran short_q5 param='v7_5_3>vdd/2 ? 1 : 0'
.meas tran ok7 param='(v7_5_2>vdd/2 && v7_5_3>vdd/2) ? 1 : 0'

.meas tran v8_1_2 find v(q8_1) at=457.5p
.meas tran v8_2_2 find v(q8_2) at=457.5p
.meas tran v8_3_2 find v(q8_3) at=457.5p
.meas tran v8_4_2 find v(q8_4) at=457.5p
.meas tran v8_5_2 find v(q8_5) at=457.5p
.meas tran v8_1_3 find v(q8_1) at=657.5p
.meas tran v8_2_3 find v(q8_2) at=657.5p
.meas tran v8_3_3 find v(q8_3) at=657.5p
.meas tran v8_4_3 find v(q8_4) at=657.5p
.meas tran v8_5_3 find v(q8_5) at=657.5p
.meas tran long_q1 param='v8_1_3>vdd/2 ? 1 : 0'
.meas tran long_q2 param='v8_2_3>vdd/2 ? 1 : 0'
.meas tran long_q3 param='v8_3_3>vdd/2 ? 1 : 0'
.meas tran long_q4 param='v8_4_3>vdd/2 ? 1 : 0'
.meas tran long_q5 param='v8_5_3>vdd/2 ? 1 : 0'
.meas tran ok8 param='(v8_5_2<vdd/2 && v8_4_2>vdd/2 && v8_5_3<vdd/2 && v8_4_3>vdd/2) ? 1 : 0'

* POWER OF ONE SAMPLER
.meas tran isam avg i(Vs1) from=407.5p to=657.5p
.meas tran sampler_power_mw param='-isam*vdd*1e3'

* VERDICT
.meas tran pattern_ok param='ok1*ok2*ok3*ok4*ok5*ok6'
.meas tran sampler_sign param='ok7*ok8'
.end
