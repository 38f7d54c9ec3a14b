window comparator thresholds, kickback and static current at 500 MHz
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vk25 vdd_k25 0 {vdd}
Vk75 vdd_k75 0 {vdd}

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
Rclk clk_src clk 100
* The kick copies' clock stops at 60 ns, so their supply then shows the static current.
Bgate gated_src 0 V = time < 60n ? v(clk_src) : 0
Rgate gated_src clk_k 100

* THRESHOLD RAMP
* Two slow ramps of 0.2% of vdd a clock cross the thresholds, joined by fast ones.
Vramp ramp_src 0 pwl(0 0 4n {0.22*vdd} 64n {0.28*vdd} 68n {0.72*vdd} 128n {0.78*vdd} 132n {vdd} 138n {vdd})
Rramp ramp_src vctl 1k
Cramp vctl 0 {60f*cpas}
Xramp vctl clk lo hi vdd 0 window_comparator
Clo lo 0 1f
Chi hi 0 1f

* KICKBACK AT EACH THRESHOLD
Vset25 set25 0 {0.25*vdd}
Rset25 set25 vk25 100meg
Ck25 vk25 0 {60f*cpas}
Xk25 vk25 clk_k lo25 hi25 vdd_k25 0 window_comparator
Clo25 lo25 0 1f
Chi25 hi25 0 1f
Vset75 set75 0 {0.75*vdd}
Rset75 set75 vk75 100meg
Ck75 vk75 0 {60f*cpas}
Xk75 vk75 clk_k lo75 hi75 vdd_k75 0 window_comparator
Clo75 lo75 0 1f
Chi75 hi75 0 1f

.tran 1p 138n
.meas tran finished find v(vdd) at=137n

* THRESHOLDS
.meas tran vlo find v(vctl) when v(lo)='vdd/2' fall=1 td=5n
.meas tran vhi find v(vctl) when v(hi)='vdd/2' rise=1 td=5n
.meas tran lo_pct param='100*vlo/vdd'
.meas tran hi_pct param='100*vhi/vdd'

* WINDOW LOGIC
.meas tran lo_bottom find v(lo) at=3.9n
.meas tran hi_bottom find v(hi) at=3.9n
.meas tran lo_middle find v(lo) at=67n
.meas tran hi_middle find v(hi) at=67n
.meas tran lo_top find v(lo) at=137n
.meas tran hi_top find v(hi) at=137n
.meas tran window_ok param='(lo_bottom>vdd/2 && hi_bottom<vdd/2 && lo_middle<vdd/2 && hi_middle<vdd/2 && lo_top<vdd/2 && hi_top>vdd/2) ? 1 : 0'

* KICKBACK
.meas tran k25a pp v(vk25) from=30n to=32n
.meas tran k25b pp v(vk25) from=50n to=52n
.meas tran k75a pp v(vk75) from=30n to=32n
.meas tran k75b pp v(vk75) from=50n to=52n
.meas tran kick_mv param='1e3*max(max(k25a,k25b),max(k75a,k75b))'

* CURRENT
.meas tran ik25 avg i(Vk25) from=20n to=60n
.meas tran is25 avg i(Vk25) from=80n to=138n
.meas tran is75 avg i(Vk75) from=80n to=138n
.meas tran clocked_ua param='-1e6*ik25'
.meas tran static_ua param='-1e6*max(is25,is75)'
.end
