tap sampler at 4 GHz with duty and tap offsets
.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vs1 vdd_case1 0 {vdd}

* CASE 1 D47 LATE
V1_0 s1_0 0 pulse(0 {vdd} 100p 15p 15p 102.5p 250p)
R1_0 s1_0 ph1_0 100
V1_1 s1_1 0 pulse(0 {vdd} 156p 15p 15p 102.5p 250p)
R1_1 s1_1 ph1_1 100
V1_2 s1_2 0 pulse(0 {vdd} 206p 15p 15p 102.5p 250p)
R1_2 s1_2 ph1_2 100
V1_3 s1_3 0 pulse(0 {vdd} 256p 15p 15p 102.5p 250p)
R1_3 s1_3 ph1_3 100
V1_4 s1_4 0 pulse(0 {vdd} 306p 15p 15p 102.5p 250p)
R1_4 s1_4 ph1_4 100
X1 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 q1_1 q1_2 q1_3 q1_4 vdd_case1 0 tap_sampler
Cq1_1 q1_1 0 1f
Cq1_2 q1_2 0 1f
Cq1_3 q1_3 0 1f
Cq1_4 q1_4 0 1f

* CASE 2 D47 EARLY
V2_0 s2_0 0 pulse(0 {vdd} 100p 15p 15p 102.5p 250p)
R2_0 s2_0 ph2_0 100
V2_1 s2_1 0 pulse(0 {vdd} 144p 15p 15p 102.5p 250p)
R2_1 s2_1 ph2_1 100
V2_2 s2_2 0 pulse(0 {vdd} 194p 15p 15p 102.5p 250p)
R2_2 s2_2 ph2_2 100
V2_3 s2_3 0 pulse(0 {vdd} 244p 15p 15p 102.5p 250p)
R2_3 s2_3 ph2_3 100
V2_4 s2_4 0 pulse(0 {vdd} 294p 15p 15p 102.5p 250p)
R2_4 s2_4 ph2_4 100
X2 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 q2_1 q2_2 q2_3 q2_4 vdd 0 tap_sampler
Cq2_1 q2_1 0 1f
Cq2_2 q2_2 0 1f
Cq2_3 q2_3 0 1f
Cq2_4 q2_4 0 1f

* CASE 3 D53 LATE
V3_0 s3_0 0 pulse(0 {vdd} 100p 15p 15p 117.5p 250p)
R3_0 s3_0 ph3_0 100
V3_1 s3_1 0 pulse(0 {vdd} 156p 15p 15p 117.5p 250p)
R3_1 s3_1 ph3_1 100
V3_2 s3_2 0 pulse(0 {vdd} 206p 15p 15p 117.5p 250p)
R3_2 s3_2 ph3_2 100
V3_3 s3_3 0 pulse(0 {vdd} 256p 15p 15p 117.5p 250p)
R3_3 s3_3 ph3_3 100
V3_4 s3_4 0 pulse(0 {vdd} 306p 15p 15p 117.5p 250p)
R3_4 s3_4 ph3_4 100
X3 ph3_0 ph3_1 ph3_2 ph3_3 ph3_4 q3_1 q3_2 q3_3 q3_4 vdd 0 tap_sampler
Cq3_1 q3_1 0 1f
Cq3_2 q3_2 0 1f
Cq3_3 q3_3 0 1f
Cq3_4 q3_4 0 1f

* CASE 4 D53 EARLY
V4_0 s4_0 0 pulse(0 {vdd} 100p 15p 15p 117.5p 250p)
R4_0 s4_0 ph4_0 100
V4_1 s4_1 0 pulse(0 {vdd} 144p 15p 15p 117.5p 250p)
R4_1 s4_1 ph4_1 100
V4_2 s4_2 0 pulse(0 {vdd} 194p 15p 15p 117.5p 250p)
R4_2 s4_2 ph4_2 100
V4_3 s4_3 0 pulse(0 {vdd} 244p 15p 15p 117.5p 250p)
R4_3 s4_3 ph4_3 100
V4_4 s4_4 0 pulse(0 {vdd} 294p 15p 15p 117.5p 250p)
R4_4 s4_4 ph4_4 100
X4 ph4_0 ph4_1 ph4_2 ph4_3 ph4_4 q4_1 q4_2 q4_3 q4_4 vdd 0 tap_sampler
Cq4_1 q4_1 0 1f
Cq4_2 q4_2 0 1f
Cq4_3 q4_3 0 1f
Cq4_4 q4_4 0 1f

* CASE 5 D47 SPLIT
V5_0 s5_0 0 pulse(0 {vdd} 100p 15p 15p 102.5p 250p)
R5_0 s5_0 ph5_0 100
V5_1 s5_1 0 pulse(0 {vdd} 150p 15p 15p 102.5p 250p)
R5_1 s5_1 ph5_1 100
V5_2 s5_2 0 pulse(0 {vdd} 206p 15p 15p 102.5p 250p)
R5_2 s5_2 ph5_2 100
V5_3 s5_3 0 pulse(0 {vdd} 250p 15p 15p 102.5p 250p)
R5_3 s5_3 ph5_3 100
V5_4 s5_4 0 pulse(0 {vdd} 294p 15p 15p 102.5p 250p)
R5_4 s5_4 ph5_4 100
X5 ph5_0 ph5_1 ph5_2 ph5_3 ph5_4 q5_1 q5_2 q5_3 q5_4 vdd 0 tap_sampler
Cq5_1 q5_1 0 1f
Cq5_2 q5_2 0 1f
Cq5_3 q5_3 0 1f
Cq5_4 q5_4 0 1f

* CASE 6 D53 SPLIT
V6_0 s6_0 0 pulse(0 {vdd} 100p 15p 15p 117.5p 250p)
R6_0 s6_0 ph6_0 100
V6_1 s6_1 0 pulse(0 {vdd} 150p 15p 15p 117.5p 250p)
R6_1 s6_1 ph6_1 100
V6_2 s6_2 0 pulse(0 {vdd} 206p 15p 15p 117.5p 250p)
R6_2 s6_2 ph6_2 100
V6_3 s6_3 0 pulse(0 {vdd} 250p 15p 15p 117.5p 250p)
R6_3 s6_3 ph6_3 100
V6_4 s6_4 0 pulse(0 {vdd} 294p 15p 15p 117.5p 250p)
R6_4 s6_4 ph6_4 100
X6 ph6_0 ph6_1 ph6_2 ph6_3 ph6_4 q6_1 q6_2 q6_3 q6_4 vdd 0 tap_sampler
Cq6_1 q6_1 0 1f
Cq6_2 q6_2 0 1f
Cq6_3 q6_3 0 1f
Cq6_4 q6_4 0 1f

* Start from zero, because the kit flip-flops can defeat the operating point.
.tran 1p 1077.5p uic
.meas tran finished find v(vdd) at=1072.5p

* READS
* Each case is read 200 ps after its second and third sampling edges.
.meas tran v1_1_2 find v(q1_1) at=807.5p
.meas tran v1_2_2 find v(q1_2) at=807.5p
.meas tran v1_3_2 find v(q1_3) at=807.5p
.meas tran v1_4_2 find v(q1_4) at=807.5p
.meas tran v1_1_3 find v(q1_1) at=1057.5p
.meas tran v1_2_3 find v(q1_2) at=1057.5p
.meas tran v1_3_3 find v(q1_3) at=1057.5p
.meas tran v1_4_3 find v(q1_4) at=1057.5p
.meas tran d47_late_q1 param='v1_1_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q2 param='v1_2_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q3 param='v1_3_3>vdd/2 ? 1 : 0'
.meas tran d47_late_q4 param='v1_4_3>vdd/2 ? 1 : 0'
.meas tran ok1 param='(v1_1_2<vdd/2 && v1_2_2<vdd/2 && v1_4_2>vdd/2 && v1_1_3<vdd/2 && v1_2_3<vdd/2 && v1_4_3>vdd/2) ? 1 : 0'

.meas tran v2_1_2 find v(q2_1) at=807.5p
.meas tran v2_2_2 find v(q2_2) at=807.5p
.meas tran v2_3_2 find v(q2_3) at=807.5p
.meas tran v2_4_2 find v(q2_4) at=807.5p
.meas tran v2_1_3 find v(q2_1) at=1057.5p
.meas tran v2_2_3 find v(q2_2) at=1057.5p
.meas tran v2_3_3 find v(q2_3) at=1057.5p
.meas tran v2_4_3 find v(q2_4) at=1057.5p
.meas tran d47_early_q1 param='v2_1_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q2 param='v2_2_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q3 param='v2_3_3>vdd/2 ? 1 : 0'
.meas tran d47_early_q4 param='v2_4_3>vdd/2 ? 1 : 0'
.meas tran ok2 param='(v2_1_2<vdd/2 && v2_2_2<vdd/2 && v2_4_2>vdd/2 && v2_1_3<vdd/2 && v2_2_3<vdd/2 && v2_4_3>vdd/2) ? 1 : 0'

.meas tran v3_1_2 find v(q3_1) at=807.5p
.meas tran v3_2_2 find v(q3_2) at=807.5p
.meas tran v3_3_2 find v(q3_3) at=807.5p
.meas tran v3_4_2 find v(q3_4) at=807.5p
.meas tran v3_1_3 find v(q3_1) at=1057.5p
.meas tran v3_2_3 find v(q3_2) at=1057.5p
.meas tran v3_3_3 find v(q3_3) at=1057.5p
.meas tran v3_4_3 find v(q3_4) at=1057.5p
.meas tran d53_late_q1 param='v3_1_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q2 param='v3_2_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q3 param='v3_3_3>vdd/2 ? 1 : 0'
.meas tran d53_late_q4 param='v3_4_3>vdd/2 ? 1 : 0'
.meas tran ok3 param='(v3_1_2<vdd/2 && v3_2_2<vdd/2 && v3_4_2>vdd/2 && v3_1_3<vdd/2 && v3_2_3<vdd/2 && v3_4_3>vdd/2) ? 1 : 0'

.meas tran v4_1_2 find v(q4_1) at=807.5p
.meas tran v4_2_2 find v(q4_2) at=807.5p
.meas tran v4_3_2 find v(q4_3) at=807.5p
.meas tran v4_4_2 find v(q4_4) at=807.5p
.meas tran v4_1_3 find v(q4_1) at=1057.5p
.meas tran v4_2_3 find v(q4_2) at=1057.5p
.meas tran v4_3_3 find v(q4_3) at=1057.5p
.meas tran v4_4_3 find v(q4_4) at=1057.5p
.meas tran d53_early_q1 param='v4_1_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q2 param='v4_2_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q3 param='v4_3_3>vdd/2 ? 1 : 0'
.meas tran d53_early_q4 param='v4_4_3>vdd/2 ? 1 : 0'
.meas tran ok4 param='(v4_1_2<vdd/2 && v4_2_2<vdd/2 && v4_4_2>vdd/2 && v4_1_3<vdd/2 && v4_2_3<vdd/2 && v4_4_3>vdd/2) ? 1 : 0'

.meas tran v5_1_2 find v(q5_1) at=807.5p
.meas tran v5_2_2 find v(q5_2) at=807.5p
.meas tran v5_3_2 find v(q5_3) at=807.5p
.meas tran v5_4_2 find v(q5_4) at=807.5p
.meas tran v5_1_3 find v(q5_1) at=1057.5p
.meas tran v5_2_3 find v(q5_2) at=1057.5p
.meas tran v5_3_3 find v(q5_3) at=1057.5p
.meas tran v5_4_3 find v(q5_4) at=1057.5p
.meas tran d47_split_q1 param='v5_1_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q2 param='v5_2_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q3 param='v5_3_3>vdd/2 ? 1 : 0'
.meas tran d47_split_q4 param='v5_4_3>vdd/2 ? 1 : 0'
.meas tran ok5 param='(v5_1_2<vdd/2 && v5_2_2<vdd/2 && v5_4_2>vdd/2 && v5_1_3<vdd/2 && v5_2_3<vdd/2 && v5_4_3>vdd/2) ? 1 : 0'

.meas tran v6_1_2 find v(q6_1) at=807.5p
.meas tran v6_2_2 find v(q6_2) at=807.5p
.meas tran v6_3_2 find v(q6_3) at=807.5p
.meas tran v6_4_2 find v(q6_4) at=807.5p
.meas tran v6_1_3 find v(q6_1) at=1057.5p
.meas tran v6_2_3 find v(q6_2) at=1057.5p
.meas tran v6_3_3 find v(q6_3) at=1057.5p
.meas tran v6_4_3 find v(q6_4) at=1057.5p
.meas tran d53_split_q1 param='v6_1_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q2 param='v6_2_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q3 param='v6_3_3>vdd/2 ? 1 : 0'
.meas tran d53_split_q4 param='v6_4_3>vdd/2 ? 1 : 0'
.meas tran ok6 param='(v6_1_2<vdd/2 && v6_2_2<vdd/2 && v6_4_2>vdd/2 && v6_1_3<vdd/2 && v6_2_3<vdd/2 && v6_4_3>vdd/2) ? 1 : 0'

* POWER OF ONE SAMPLER
.meas tran isam avg i(Vs1) from=357.5p to=857.5p
.meas tran sampler_power_mw param='-isam*vdd*1e3'

* VERDICT
.meas tran pattern_ok param='ok1*ok2*ok3*ok4*ok5*ok6'
.end
