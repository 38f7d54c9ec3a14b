pump_leakage: net pump leakage into vctl with up, dn and preset low
.option method=trap gmin=1e-15 rshunt=1e12 itl1=1000

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* IDLE PUMPS AT THE WINDOW EDGES
xlow code_lo code_lo code_lo code_hi code_hi code_lo code_lo vlow vdd 0 charge_pump
vlow vlow 0 {0.25*vdd}
xhigh code_lo code_lo code_lo code_hi code_hi code_lo code_lo vhigh vdd 0 charge_pump
vhigh vhigh 0 {0.75*vdd}

* NOMINAL CURRENT, DN ONLY AT MID WINDOW
xref code_lo code_hi code_lo code_hi code_hi code_lo code_lo vmid vdd 0 charge_pump
vmid vmid 0 {0.5*vdd}

.control
op
let icp = -i(vmid)
let leak_l = i(vlow)
let leak_h = i(vhigh)
let ratio = max(abs(leak_l), abs(leak_h)) / icp
let icp_ua = 1e6 * icp
let leak_l_na = 1e9 * leak_l
let leak_h_na = 1e9 * leak_h
echo icp_ua = $&icp_ua
echo leak_low_na = $&leak_l_na
echo leak_high_na = $&leak_h_na
echo leak_ratio = $&ratio
.endc
.end
