pump_match: PFD reset overlap and pump up/down match at the window edges
.option method=trap gmin=1e-15 rshunt=1e12 itl1=1000

* SUPPLY AND CONTROLS
* The PFDs run from vddp, which is 0 V at the operating point and rises before the
* enable. The deck's operating point then needs no PFD state and converges at every
* corner and crossing, which it does not with the PFDs powered.
vdd vdd 0 {vdd}
vddp vddp 0 pwl(0 0 20p 0 50p {vdd})
ven en_src 0 pwl(0 0 0.2n 0 0.215n {vdd})
ren en_src pfd_en 100
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* CLOCK
* One 4 GHz source feeds ref and fb through equal source resistors and sampler loads
vclk clk 0 pulse(0 {vdd} 0.05n 15p 15p 110p 250p)
rrefl clk refl 100
rfbl clk fbl 100
crefl refl 0 {10f*cpas}
cfbl fbl 0 {10f*cpas}
rrefh clk refh 100
rfbh clk fbh 100
crefh refh 0 {10f*cpas}
cfbh fbh 0 {10f*cpas}

* SHIFTED FEEDBACK
* fb 3 ps late and 3 ps early, for the gain around zero error
vlate late 0 pulse(0 {vdd} 0.053n 15p 15p 110p 250p)
vearly early 0 pulse(0 {vdd} 0.047n 15p 15p 110p 250p)
rrefp clk refp 100
rfbp late fbp 100
crefp refp 0 {10f*cpas}
cfbp fbp 0 {10f*cpas}
rrefm clk refm 100
rfbm early fbm 100
crefm refm 0 {10f*cpas}
cfbm fbm 0 {10f*cpas}

* PFD INTO PUMP, VCTL HELD AT EACH WINDOW EDGE
* icp = 9 (13 units), the current at which the offset rows were set; at 4 GHz the pump table
* gives 8 to 19 units, and the offset grows as the current falls
xpfdl refl fbl pfd_en upl dnl vddp 0 pfd
xcpl upl dnl code_hi code_lo code_lo code_hi code_lo vlow vdd 0 charge_pump
vlow vlow 0 {0.25*vdd}
xpfdh refh fbh pfd_en uph dnh vddp 0 pfd
xcph uph dnh code_hi code_lo code_lo code_hi code_lo vhigh vdd 0 charge_pump
vhigh vhigh 0 {0.75*vdd}

* PFD INTO PUMP AT MID WINDOW, FB SHIFTED
* A pump that swallows the short pulses has no gain here
xpfdp refp fbp pfd_en upp dnp vddp 0 pfd
xcpp upp dnp code_hi code_lo code_lo code_hi code_lo vplus vdd 0 charge_pump
vplus vplus 0 {0.5*vdd}
xpfdm refm fbm pfd_en upm dnm vddp 0 pfd
xcpm upm dnm code_hi code_lo code_lo code_hi code_lo vminus vdd 0 charge_pump
vminus vminus 0 {0.5*vdd}

* WIRE ON THE PFD TO PUMP NETS
cw_upl upl 0 {0.15f*wire}
cw_dnl dnl 0 {0.15f*wire}
cw_uph uph 0 {0.15f*wire}
cw_dnh dnh 0 {0.15f*wire}
cw_upp upp 0 {0.15f*wire}
cw_dnp dnp 0 {0.15f*wire}
cw_upm upm 0 {0.15f*wire}
cw_dnm dnm 0 {0.15f*wire}

* STATIC PUMPS
* One pump at each control voltage, all switched by sup and sdn. Both are on here, for the
* transient's own operating point; up only and dn only are set by alter.
xsz sup sdn code_hi code_lo code_lo code_hi code_lo vsz vdd 0 charge_pump
vsz vsz 0 0.02
xsl sup sdn code_hi code_lo code_lo code_hi code_lo vsl vdd 0 charge_pump
vsl vsl 0 {0.25*vdd}
xsm sup sdn code_hi code_lo code_lo code_hi code_lo vsm vdd 0 charge_pump
vsm vsm 0 {0.5*vdd}
xsh sup sdn code_hi code_lo code_lo code_hi code_lo vsh vdd 0 charge_pump
vsh vsh 0 {0.75*vdd}
vsup sup 0 {vdd}
vsdn sdn 0 {vdd}

.control
* STATIC CURRENTS
* An operating point of this deck takes seconds, so the three states take two of them
* and the transient's own.
let supply_v = @vdd[dc]
set supply = "$&supply_v"
alter vsdn dc = 0
op
set i_up_zero = "$&i(vsz)"
set i_up_0.25 = "$&i(vsl)"
set i_up_0.5 = "$&i(vsm)"
set i_up_0.75 = "$&i(vsh)"
alter vsup dc = 0
alter vsdn dc = $supply
op
set i_dn_0.25 = "$&i(vsl)"
set i_dn_0.5 = "$&i(vsm)"
set i_dn_0.75 = "$&i(vsh)"
alter vsup dc = $supply

tran 1p 4.1n 0 1p
let t_end = time[length(time) - 1]
if t_end < 4.09e-9
  echo analysis_incomplete = 1
  quit 1
end

* Both static states on: the transient's first point is its operating point
let i_both_l = i(vsl)
let i_both_h = i(vsh)
let net_l = i_both_l[0]
let net_h = i_both_h[0]

* Widths of the sixth pulse. The charge is taken over the four cycles from 3.05 ns,
* because the first wide dn pulse after the enable moves the pump's dummy node, which
* takes about 2.5 ns to settle at ss.
let half = $supply / 2
meas tran wul trig v(upl) val=$&half rise=6 targ v(upl) val=$&half fall=6
meas tran wdl trig v(dnl) val=$&half rise=6 targ v(dnl) val=$&half fall=6
meas tran wuh trig v(uph) val=$&half rise=6 targ v(uph) val=$&half fall=6
meas tran wdh trig v(dnh) val=$&half rise=6 targ v(dnh) val=$&half fall=6
meas tran ql integ i(vlow) from=3.05n to=4.05n
meas tran qh integ i(vhigh) from=3.05n to=4.05n
meas tran qp integ i(vplus) from=3.05n to=4.05n
meas tran qm integ i(vminus) from=3.05n to=4.05n

let trst = max(max(wul, wdl), max(wuh, wdh))
let iup_l = $i_up_0.25
let idn_l = -$i_dn_0.25
let iup_h = $i_up_0.75
let idn_h = -$i_dn_0.75
let icp_l = (iup_l + idn_l) / 2
let icp_h = (iup_h + idn_h) / 2
let icp_m = ($i_up_0.5 - $i_dn_0.5) / 2
let err_l = max(abs(iup_l - idn_l), abs(net_l))
let err_h = max(abs(iup_h - idn_h), abs(net_h))
let match_l = 1e12 * trst * err_l / icp_l
let match_h = 1e12 * trst * err_h / icp_h
let charge_l = 1e12 * ql / 4 / icp_l
let charge_h = 1e12 * qh / 4 / icp_h
let slope = (qp - qm) / 4 / (6e-12 * icp_m)
let ratio_zero = $i_up_zero / $i_up_0.5
let trst_ps = 1e12 * trst
let iup_l_ua = 1e6 * iup_l
let idn_l_ua = 1e6 * idn_l
let net_l_ua = 1e6 * net_l
let iup_h_ua = 1e6 * iup_h
let idn_h_ua = 1e6 * idn_h
let net_h_ua = 1e6 * net_h
let iup_zero_ua = 1e6 * $i_up_zero
let iup_mid_ua = 1e6 * $i_up_0.5
echo trst_ps = $&trst_ps
echo iup_low_ua = $&iup_l_ua
echo idn_low_ua = $&idn_l_ua
echo net_low_ua = $&net_l_ua
echo iup_high_ua = $&iup_h_ua
echo idn_high_ua = $&idn_h_ua
echo net_high_ua = $&net_h_ua
echo match_low_ps = $&match_l
echo match_high_ps = $&match_h
echo charge_low_ps = $&charge_l
echo charge_high_ps = $&charge_h
echo iup_zero_ua = $&iup_zero_ua
echo iup_mid_ua = $&iup_mid_ua
echo up_at_zero_ratio = $&ratio_zero
echo slope_ratio = $&slope
.endc
.end
