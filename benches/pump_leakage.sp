pump_leakage: net leakage into vctl with up, dn and preset low, every gate on vctl included
.option method=trap gmin=1e-15 rshunt=1e12 itl1=1000

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* IDLE PUMP AND LINE BIAS AT EACH WINDOW EDGE
* icp = 0, 4 units, gives the smallest Icp of any band
xpl code_lo code_lo code_lo code_lo code_lo code_lo code_lo vlow vdd 0 charge_pump
xbl vlow vbnl vbpl vdd 0 line_bias
vlow vlow 0 {0.25*vdd}
xph code_lo code_lo code_lo code_lo code_lo code_lo code_lo vhigh vdd 0 charge_pump
xbh vhigh vbnh vbph vdd 0 line_bias
vhigh vhigh 0 {0.75*vdd}

* WINDOW COMPARATOR AT EACH EDGE, CLOCK RUNNING
* A running 500 MHz clock (the logic clock at a 4 GHz reference) draws more average current
* from vctl than a clock held at either level (7.2 pA against 0.6 pA at ss), so the
* comparators run and their charge is taken over two whole clock cycles.
vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
xwl vwl clk lol hil vdd 0 window_comparator
vwl vwl 0 {0.25*vdd}
xwh vwh clk loh hih vdd 0 window_comparator
vwh vwh 0 {0.75*vdd}

* WIRE ON THE BIAS AND COMPARATOR OUTPUTS, AS IN THE LOOP
cw_vbnl vbnl 0 {0.15f*wire}
cw_vbpl vbpl 0 {0.15f*wire}
cw_vbnh vbnh 0 {0.15f*wire}
cw_vbph vbph 0 {0.15f*wire}
cw_lol lol 0 {0.15f*wire}
cw_hil hil 0 {0.15f*wire}
cw_loh loh 0 {0.15f*wire}
cw_hih hih 0 {0.15f*wire}

* NOMINAL CURRENT, DN ONLY AT MID WINDOW
xref code_lo code_hi code_lo code_lo code_lo code_lo code_lo vmid vdd 0 charge_pump
vmid vmid 0 {0.5*vdd}

.control
op
let icp = -i(vmid)
set icp = "$&icp"
set pump_bias_l = "$&i(vlow)"
set pump_bias_h = "$&i(vhigh)"

tran 1p 5.5n 0 1p
let t_end = time[length(time) - 1]
if t_end < 5.49e-9
  echo analysis_incomplete = 1
  quit 1
end
meas tran qwl integ i(vwl) from=1.5n to=5.5n
meas tran qwh integ i(vwh) from=1.5n to=5.5n

let icp = $icp
let window_l = qwl / 4e-9
let window_h = qwh / 4e-9
let leak_l = $pump_bias_l + window_l
let leak_h = $pump_bias_h + window_h
let ratio = max(abs(leak_l), abs(leak_h)) / icp
let icp_ua = 1e6 * icp
let pump_bias_l_na = 1e9 * $pump_bias_l
let pump_bias_h_na = 1e9 * $pump_bias_h
let window_l_na = 1e9 * window_l
let window_h_na = 1e9 * window_h
let leak_l_na = 1e9 * leak_l
let leak_h_na = 1e9 * leak_h
echo icp_ua = $&icp_ua
echo pump_bias_low_na = $&pump_bias_l_na
echo pump_bias_high_na = $&pump_bias_h_na
echo window_low_na = $&window_l_na
echo window_high_na = $&window_h_na
echo leak_low_na = $&leak_l_na
echo leak_high_na = $&leak_h_na
echo leak_ratio = $&ratio
.endc
.end
