window comparator thresholds, kickback and supply current at 500 MHz
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vlow vdd_low 0 {vdd}
Vhigh vdd_high 0 {vdd}

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
Rclk clk_src clk 100

* THRESHOLD RAMPS
* Both thresholds are ramped at once, each on its own instance, at 0.2% of vdd a clock: 22.9 to 27.1%
* on the low instance and 72.9 to 77.1% on the high one. Before the ramps the low instance decides at
* 0 V and the high one at mid-window, and after them the low one at mid-window and the high one at vdd.
Vramp_low ramp_low 0 pwl(0 0 1.2n 0 2.5n {0.2285*vdd} 45.5n {0.2715*vdd} 46n {0.5*vdd} 47.2n {0.5*vdd} 48n {0.25*vdd} 56.2n {0.25*vdd})
Vramp_high ramp_high 0 pwl(0 {0.5*vdd} 1.2n {0.5*vdd} 2.5n {0.7285*vdd} 45.5n {0.7715*vdd} 46n {vdd} 47.2n {vdd} 48n {0.75*vdd} 56.2n {0.75*vdd})
Rramp_low ramp_low drive_low 1k
Rramp_high ramp_high drive_high 1k

* KICKBACK HOLD
* The ramps let go of vctl at 48.5 ns, in the clock's low phase, and 100 Mohm then hold each node at
* its nominal threshold for the kickback windows.
Vrelease release 0 pwl(0 1 48.5n 1 48.51n 0)
Slow drive_low vctl_low release 0 ramp_switch
Shigh drive_high vctl_high release 0 ramp_switch
.model ramp_switch sw(vt=0.5 ron=1 roff=1e15)
Vset25 set25 0 {0.25*vdd}
Rset25 set25 vctl_low 100meg
Vset75 set75 0 {0.75*vdd}
Rset75 set75 vctl_high 100meg

* COMPARATORS
Cvctl_low vctl_low 0 {120f*cpas}
Xlow vctl_low clk lo_low hi_low vdd_low 0 window_comparator
Clo_low lo_low 0 1f
Chi_low hi_low 0 1f
Cvctl_high vctl_high 0 {120f*cpas}
Xhigh vctl_high clk lo_high hi_high vdd_high 0 window_comparator
Clo_high lo_high 0 1f
Chi_high hi_high 0 1f

* PARENT WIRE
Cw_vctl_low vctl_low 0 {0.15f*wire}
Cw_vctl_high vctl_high 0 {0.15f*wire}
Cw_clk clk 0 {0.15f*wire}
Cw_lo_low lo_low 0 {0.15f*wire}
Cw_hi_low hi_low 0 {0.15f*wire}
Cw_lo_high lo_high 0 {0.15f*wire}
Cw_hi_high hi_high 0 {0.15f*wire}

.tran 1p 56.2n
.meas tran finished find v(vdd) at=56.1n

* THRESHOLDS
.meas tran vlo find v(vctl_low) when v(lo_low)='vdd/2' fall=1 td=2.9n
.meas tran vhi find v(vctl_high) when v(hi_high)='vdd/2' rise=1 td=2.9n
.meas tran lo_pct param='100*vlo/vdd'
.meas tran hi_pct param='100*vhi/vdd'

* WINDOW LOGIC
.meas tran lo_bottom find v(lo_low) at=2.9n
.meas tran hi_bottom find v(hi_low) at=2.9n
.meas tran lo_start find v(lo_high) at=2.9n
.meas tran hi_start find v(hi_high) at=2.9n
.meas tran lo_middle find v(lo_low) at=48.9n
.meas tran hi_middle find v(hi_low) at=48.9n
.meas tran lo_top find v(lo_high) at=48.9n
.meas tran hi_top find v(hi_high) at=48.9n
.meas tran window_ok param='(lo_bottom>vdd/2 && hi_bottom<vdd/2 && lo_start<vdd/2 && hi_start<vdd/2 && lo_middle<vdd/2 && hi_middle<vdd/2 && lo_top<vdd/2 && hi_top>vdd/2) ? 1 : 0'

* KICKBACK
.meas tran k25a pp v(vctl_low) from=50n to=52n
.meas tran k25b pp v(vctl_low) from=54n to=56n
.meas tran k75a pp v(vctl_high) from=50n to=52n
.meas tran k75b pp v(vctl_high) from=54n to=56n
.meas tran kick_mv param='1e3*max(max(k25a,k25b),max(k75a,k75b))'

* CURRENT
* Late in a low clock phase the latches are reset and both instances draw only their static current.
.meas tran il_clocked avg i(Vlow) from=20n to=40n
.meas tran il_static avg i(Vlow) from=40.3n to=40.95n
.meas tran ih_static avg i(Vhigh) from=40.3n to=40.95n
.meas tran clocked_ua param='-1e6*il_clocked'
.meas tran static_ua param='-1e6*min(il_static,ih_static)'
.end
