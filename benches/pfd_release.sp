pfd_release: first correction after release from reset at 2.0 GHz and minimum line delay
.option method=trap gmin=1e-15 rshunt=1e12 itl1=1000

* SUPPLY
* The PFDs run from vddp, which is 0 V at the operating point and rises long before the
* release, so the operating point needs no PFD state.
vdd vdd 0 {vdd}
vddp vddp 0 pwl(0 0 20p 0 50p {vdd})
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* CLOCKS
* ref is a 2.0 GHz clock; fb is the same clock 100 ps or 200 ps later
vref ref_src 0 pulse(0 {vdd} 0.05n 15p 15p 235p 500p)
vfb1 fb1_src 0 pulse(0 {vdd} 0.15n 15p 15p 235p 500p)
vfb2 fb2_src 0 pulse(0 {vdd} 0.25n 15p 15p 235p 500p)

* ENABLES
* Released 130 ps after a ref rising edge (ref high) or 380 ps after it (ref low)
ven_hi en_hi_src 0 pwl(0 0 1.18n 0 1.195n {vdd})
ven_lo en_lo_src 0 pwl(0 0 1.43n 0 1.445n {vdd})

* CASES: DELAY 100 PS AND 200 PS, RELEASE WITH REF HIGH AND LOW
rref1 ref_src ref1 100
rfb1 fb1_src fb1 100
ren1 en_hi_src en1 100
cref1 ref1 0 {10f*cpas}
cfb1 fb1 0 {10f*cpas}
xpfd1 ref1 fb1 en1 up1 dn1 vddp 0 pfd
xcp1 up1 dn1 code_lo code_hi code_hi code_lo code_lo vc1 vdd 0 charge_pump
vc1 vc1 0 {0.5*vdd}

rref2 ref_src ref2 100
rfb2 fb1_src fb2 100
ren2 en_lo_src en2 100
cref2 ref2 0 {10f*cpas}
cfb2 fb2 0 {10f*cpas}
xpfd2 ref2 fb2 en2 up2 dn2 vddp 0 pfd
xcp2 up2 dn2 code_lo code_hi code_hi code_lo code_lo vc2 vdd 0 charge_pump
vc2 vc2 0 {0.5*vdd}

rref3 ref_src ref3 100
rfb3 fb2_src fb3 100
ren3 en_hi_src en3 100
cref3 ref3 0 {10f*cpas}
cfb3 fb3 0 {10f*cpas}
xpfd3 ref3 fb3 en3 up3 dn3 vddp 0 pfd
xcp3 up3 dn3 code_lo code_hi code_hi code_lo code_lo vc3 vdd 0 charge_pump
vc3 vc3 0 {0.5*vdd}

rref4 ref_src ref4 100
rfb4 fb2_src fb4 100
ren4 en_lo_src en4 100
cref4 ref4 0 {10f*cpas}
cfb4 fb4 0 {10f*cpas}
xpfd4 ref4 fb4 en4 up4 dn4 vddp 0 pfd
xcp4 up4 dn4 code_lo code_hi code_hi code_lo code_lo vc4 vdd 0 charge_pump
vc4 vc4 0 {0.5*vdd}

* WIRE ON THE PFD TO PUMP NETS
cw_up1 up1 0 {0.15f*wire}
cw_dn1 dn1 0 {0.15f*wire}
cw_up2 up2 0 {0.15f*wire}
cw_dn2 dn2 0 {0.15f*wire}
cw_up3 up3 0 {0.15f*wire}
cw_dn3 dn3 0 {0.15f*wire}
cw_up4 up4 0 {0.15f*wire}
cw_dn4 dn4 0 {0.15f*wire}

.control
let supply_v = @vdd[dc]
set supply = "$&supply_v"
tran 1p 2.8n 0 1p
let t_end = time[length(time) - 1]
if t_end < 2.79e-9
  echo analysis_incomplete = 1
  quit 1
end

* The first pulse after release must be a wide dn pulse, ahead of any up pulse
let half = $supply / 2
let wide = 30e-12
set release_times = ( 1.18n 1.43n 1.18n 1.43n )
let all_ok = 1
let k = 1
foreach t_release $release_times
  meas tran tdn when v(dn$&k)=$&half rise=1 from=$t_release
  meas tran tup when v(up$&k)=$&half rise=1 from=$t_release
  meas tran wdn trig v(dn$&k) val=$&half td=$t_release rise=1 targ v(dn$&k) val=$&half td=$t_release fall=1
  meas tran wup trig v(up$&k) val=$&half td=$t_release rise=1 targ v(up$&k) val=$&half td=$t_release fall=1
  let ok = (tdn lt tup) and (wdn gt wide)
  let all_ok = all_ok and ok
  let wdn_ps = 1e12 * wdn
  let wup_ps = 1e12 * wup
  let lead_ps = 1e12 * (tup - tdn)
  echo first_dn_width_ps_case$&k = $&wdn_ps
  echo first_up_width_ps_case$&k = $&wup_ps
  echo dn_ahead_of_up_ps_case$&k = $&lead_ps
  let k = k + 1
end
echo release_lengthens = $&all_ok
.endc
.end
