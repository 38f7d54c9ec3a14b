reference and phase buffers at 4 GHz
* KLU and a 1 ps step (in place of 0.5 ps) halve the CPU time and move every edge time by at
* most 0.021 ps.
.option method=trap klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vrb vdd_ref 0 {vdd}
Vpb vdd_phase 0 {vdd}

* REFERENCE BUFFER
Vref ref_src 0 pulse(0 {vdd} 100p 18p 18p 107p 250p)
Rref ref_src ref 75
Xref ref ref_p ref_n ref_clk vdd_ref 0 ref_buffer
Cp ref_p 0 1f
Cn ref_n 0 1f
Xdiv ref_clk div_out vdd 0 tspc_div8
Cdiv div_out 0 1f

* REFERENCE EDGE AND SOURCE EXTREMES
Vfast fast_src 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rfast fast_src fast 50
Xfast fast fast_p fast_n fast_clk vdd 0 ref_buffer
Cfp fast_p 0 1f
Cfn fast_n 0 1f
Xfdiv fast_clk fast_div vdd 0 tspc_div8
Vslow slow_src 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Rslow slow_src slow 100
Xslow slow slow_p slow_n slow_clk vdd 0 ref_buffer
Csp slow_p 0 1f
Csn slow_n 0 1f
Xsdiv slow_clk slow_div vdd 0 tspc_div8

* PHASE BUFFER
* The tap is driven with slow edges, as from a starved line.
Vtap tap_src 0 pulse(0 {vdd} 100p 25p 25p 100p 250p)
Rtap tap_src tap 200
Xph tap ph vdd_phase 0 phase_buffer
Cph ph 0 {10f*cpas}
Cw_ph ph 0 {0.15f*wire}
Xpfd 0 vdd ph 0 pfd_qn DFFHQNx1_ASAP7_75t_R
Xsam 0 vdd 0 ph sam_qn DFFHQNx1_ASAP7_75t_R

* PARENT WIRE
Cw_ref_p ref_p 0 {0.15f*wire}
Cw_ref_n ref_n 0 {0.15f*wire}
Cw_ref_clk ref_clk 0 {0.15f*wire}
Cw_div_out div_out 0 {0.15f*wire}
Cw_fast_p fast_p 0 {0.15f*wire}
Cw_fast_n fast_n 0 {0.15f*wire}
Cw_fast_clk fast_clk 0 {0.15f*wire}
Cw_fast_div fast_div 0 {0.15f*wire}
Cw_slow_p slow_p 0 {0.15f*wire}
Cw_slow_n slow_n 0 {0.15f*wire}
Cw_slow_clk slow_clk 0 {0.15f*wire}
Cw_slow_div slow_div 0 {0.15f*wire}

.tran 1p 2.6n uic
.meas tran finished find v(vdd) at=2.55n

* SKEW
.meas tran tpr when v(ref_p)='vdd/2' rise=1 td=1.3n
.meas tran tnf when v(ref_n)='vdd/2' fall=1 td=1.3n
.meas tran tpf when v(ref_p)='vdd/2' fall=1 td=1.3n
.meas tran tnr when v(ref_n)='vdd/2' rise=1 td=1.3n
.meas tran skew_rise param='(tpr-tnf)*1e12'
.meas tran skew_fall param='(tpf-tnr)*1e12'
.meas tran fpr when v(fast_p)='vdd/2' rise=1 td=1.3n
.meas tran fnf when v(fast_n)='vdd/2' fall=1 td=1.3n
.meas tran fpf when v(fast_p)='vdd/2' fall=1 td=1.3n
.meas tran fnr when v(fast_n)='vdd/2' rise=1 td=1.3n
.meas tran spr when v(slow_p)='vdd/2' rise=1 td=1.3n
.meas tran snf when v(slow_n)='vdd/2' fall=1 td=1.3n
.meas tran spf when v(slow_p)='vdd/2' fall=1 td=1.3n
.meas tran snr when v(slow_n)='vdd/2' rise=1 td=1.3n
.meas tran skew_fast param='max(abs(fpr-fnf),abs(fpf-fnr))*1e12'
.meas tran skew_slow param='max(abs(spr-snf),abs(spf-snr))*1e12'
.meas tran ref_skew_ps param='max(max(abs(skew_rise),abs(skew_fall)),max(skew_fast,skew_slow))'
.meas tran tpr7 when v(ref_p)='vdd/2' rise=2 td=1.3n
.meas tran ref_duty_pct param='100*(tpf-tpr)/(tpr7-tpr)'
.meas tran duty_fast_pct param='100*(fpf-fpr)/250p'
.meas tran duty_slow_pct param='100*(spf-spr)/250p'

* PHASE BUFFER DUTY AND DELAY
.meas tran tir when v(tap)='vdd/2' rise=1 td=1.3n
.meas tran tif when v(tap)='vdd/2' fall=1 td=1.3n
.meas tran tor when v(ph)='vdd/2' rise=1 td=1.3n
.meas tran tof when v(ph)='vdd/2' fall=1 td=1.3n
.meas tran tor7 when v(ph)='vdd/2' rise=2 td=1.3n
.meas tran buffer_duty_pct param='100*(tof-tor)/(tor7-tor)'
.meas tran buffer_delay_ps param='(tor-tir)*1e12'
.meas tran buffer_delay_fall_ps param='(tof-tif)*1e12'
.meas tran tr1090 trig v(ph) val='0.1*vdd' rise=1 td=1.3n targ v(ph) val='0.9*vdd' rise=1 td=1.3n
.meas tran buffer_rise_ps param='tr1090*1e12'

* POWER
.meas tran iref avg i(Vrb) from=1.1n to=2.1n
.meas tran iph avg i(Vpb) from=1.1n to=2.1n
.meas tran ref_power_mw param='-iref*vdd*1e3'
.meas tran buffer_power_mw param='-iph*vdd*1e3'
.end
