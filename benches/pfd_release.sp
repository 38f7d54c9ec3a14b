pfd_release: first correction after release, with the line 15 to 60 ps short of one period and at minimum delay
.option method=trap gmin=1e-15 rshunt=1e12 itl1=1000 klu

* SUPPLY
* The PFDs run from vddp, which is 0 V at the operating point and rises long before the
* release, so the operating point needs no PFD state.
vdd vdd 0 {vdd}
vddp vddp 0 pwl(0 0 20p 0 50p {vdd})
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* CLOCKS
* fb is ref delayed by the line delay D, with T - D of 15, 30 and 60 ps at 2.0 and
* 4.0 GHz, and D = 100 ps at 2.0 GHz (the fast corner's shortest line). Each case has
* its own pair, placed so that its first release comes at 300 ps.
vref1 ref1_src 0 pulse(0 {vdd} 67.5p 15p 15p 235p 500p)
vfb1 fb1_src 0 pulse(0 {vdd} 52.5p 15p 15p 235p 500p)
vref2 ref2_src 0 pulse(0 {vdd} 82.5p 15p 15p 235p 500p)
vfb2 fb2_src 0 pulse(0 {vdd} 52.5p 15p 15p 235p 500p)
vref3 ref3_src 0 pulse(0 {vdd} 112.5p 15p 15p 235p 500p)
vfb3 fb3_src 0 pulse(0 {vdd} 52.5p 15p 15p 235p 500p)
vref4 ref4_src 0 pulse(0 {vdd} 192.5p 15p 15p 110p 250p)
vfb4 fb4_src 0 pulse(0 {vdd} 177.5p 15p 15p 110p 250p)
vref5 ref5_src 0 pulse(0 {vdd} 207.5p 15p 15p 110p 250p)
vfb5 fb5_src 0 pulse(0 {vdd} 177.5p 15p 15p 110p 250p)
vref6 ref6_src 0 pulse(0 {vdd} 237.5p 15p 15p 110p 250p)
vfb6 fb6_src 0 pulse(0 {vdd} 177.5p 15p 15p 110p 250p)
vref7 ref7_src 0 pulse(0 {vdd} 452.5p 15p 15p 235p 500p)
vfb7 fb7_src 0 pulse(0 {vdd} 52.5p 15p 15p 235p 500p)
vref8 ref8_src 0 pulse(0 {vdd} 182.5p 15p 15p 235p 500p)
vfb8 fb8_src 0 pulse(0 {vdd} 282.5p 15p 15p 235p 500p)

* ENABLES
* The logic raises pfd_en from a flip-flop on the reference divided by 8, so at any
* phase of fb. The PFD passes it on at a falling edge of fb, so each case releases
* 10 ps before an fb falling edge (a) and, after 350 to 400 ps low, 10 ps after an fb
* rising edge (b). Case 7 releases with ref low and case 8 with ref high.
ven2 en2_src 0 pwl(0 0 292.5p 0 307.5p {vdd} 1212.5p {vdd} 1227.5p 0 1562.5p 0 1577.5p {vdd})
ven4 en4_src 0 pwl(0 0 292.5p 0 307.5p {vdd} 842.5p {vdd} 857.5p 0 1187.5p 0 1202.5p {vdd})
ven1 en1_src 0 pwl(0 0 292.5p 0 307.5p {vdd})

* CASES
rref1 ref1_src ref1 100
rfb1 fb1_src fb1 100
ren1 en2_src en1 100
cref1 ref1 0 {10f*cpas}
cfb1 fb1 0 {10f*cpas}
xpfd1 ref1 fb1 en1 up1 dn1 vddp 0 pfd
xcp1 up1 dn1 code_lo code_hi code_hi code_lo code_lo vc1 vdd 0 charge_pump
vc1 vc1 0 {0.5*vdd}

rref2 ref2_src ref2 100
rfb2 fb2_src fb2 100
ren2 en2_src en2 100
cref2 ref2 0 {10f*cpas}
cfb2 fb2 0 {10f*cpas}
xpfd2 ref2 fb2 en2 up2 dn2 vddp 0 pfd
xcp2 up2 dn2 code_lo code_hi code_hi code_lo code_lo vc2 vdd 0 charge_pump
vc2 vc2 0 {0.5*vdd}

rref3 ref3_src ref3 100
rfb3 fb3_src fb3 100
ren3 en2_src en3 100
cref3 ref3 0 {10f*cpas}
cfb3 fb3 0 {10f*cpas}
xpfd3 ref3 fb3 en3 up3 dn3 vddp 0 pfd
xcp3 up3 dn3 code_lo code_hi code_hi code_lo code_lo vc3 vdd 0 charge_pump
vc3 vc3 0 {0.5*vdd}

rref4 ref4_src ref4 100
rfb4 fb4_src fb4 100
ren4 en4_src en4 100
cref4 ref4 0 {10f*cpas}
cfb4 fb4 0 {10f*cpas}
xpfd4 ref4 fb4 en4 up4 dn4 vddp 0 pfd
xcp4 up4 dn4 code_lo code_hi code_hi code_lo code_lo vc4 vdd 0 charge_pump
vc4 vc4 0 {0.5*vdd}

rref5 ref5_src ref5 100
rfb5 fb5_src fb5 100
ren5 en4_src en5 100
cref5 ref5 0 {10f*cpas}
cfb5 fb5 0 {10f*cpas}
xpfd5 ref5 fb5 en5 up5 dn5 vddp 0 pfd
xcp5 up5 dn5 code_lo code_hi code_hi code_lo code_lo vc5 vdd 0 charge_pump
vc5 vc5 0 {0.5*vdd}

rref6 ref6_src ref6 100
rfb6 fb6_src fb6 100
ren6 en4_src en6 100
cref6 ref6 0 {10f*cpas}
cfb6 fb6 0 {10f*cpas}
xpfd6 ref6 fb6 en6 up6 dn6 vddp 0 pfd
xcp6 up6 dn6 code_lo code_hi code_hi code_lo code_lo vc6 vdd 0 charge_pump
vc6 vc6 0 {0.5*vdd}

rref7 ref7_src ref7 100
rfb7 fb7_src fb7 100
ren7 en1_src en7 100
cref7 ref7 0 {10f*cpas}
cfb7 fb7 0 {10f*cpas}
xpfd7 ref7 fb7 en7 up7 dn7 vddp 0 pfd
xcp7 up7 dn7 code_lo code_hi code_hi code_lo code_lo vc7 vdd 0 charge_pump
vc7 vc7 0 {0.5*vdd}

rref8 ref8_src ref8 100
rfb8 fb8_src fb8 100
ren8 en1_src en8 100
cref8 ref8 0 {10f*cpas}
cfb8 fb8 0 {10f*cpas}
xpfd8 ref8 fb8 en8 up8 dn8 vddp 0 pfd
xcp8 up8 dn8 code_lo code_hi code_hi code_lo code_lo vc8 vdd 0 charge_pump
vc8 vc8 0 {0.5*vdd}

* WIRE ON THE PFD TO PUMP NETS
cw_up1 up1 0 {0.15f*wire}
cw_dn1 dn1 0 {0.15f*wire}
cw_up2 up2 0 {0.15f*wire}
cw_dn2 dn2 0 {0.15f*wire}
cw_up3 up3 0 {0.15f*wire}
cw_dn3 dn3 0 {0.15f*wire}
cw_up4 up4 0 {0.15f*wire}
cw_dn4 dn4 0 {0.15f*wire}
cw_up5 up5 0 {0.15f*wire}
cw_dn5 dn5 0 {0.15f*wire}
cw_up6 up6 0 {0.15f*wire}
cw_dn6 dn6 0 {0.15f*wire}
cw_up7 up7 0 {0.15f*wire}
cw_dn7 dn7 0 {0.15f*wire}
cw_up8 up8 0 {0.15f*wire}
cw_dn8 dn8 0 {0.15f*wire}

.control
let supply_v = @vdd[dc]
set supply = "$&supply_v"
* The last release's reset ends at 2.16 ns (2g60b, tt), so the run stops at 2.3 ns.
tran 1p 2.3n 0 1p
let t_end = time[length(time) - 1]
if t_end < 2.29e-9
  echo analysis_incomplete = 1
  quit 1
end

* RELEASES
* dn alone is the time from the first dn rise to the first up rise after a release,
* T - D when the hold pairs fb edge n with ref edge n+1 and 2T - D when it loses that
* ref edge. The reset overlap that follows is left out, since every pulse has it.
* Each time starts at a sentinel, because a failed measure keeps its old value.
let half = $supply / 2
set cases = ( 1 1 2 2 3 3 4 4 5 5 6 6 7 8 )
compose release_s values 300e-12 1570e-12 300e-12 1570e-12 300e-12 1570e-12 300e-12 1195e-12 300e-12 1195e-12 300e-12 1195e-12 300e-12 300e-12
compose window_end_s values 1220e-12 2.3e-9 1220e-12 2.3e-9 1220e-12 2.3e-9 850e-12 2.3e-9 850e-12 2.3e-9 850e-12 2.3e-9 2.3e-9 2.3e-9
compose short_ps values 15 15 30 30 60 60 15 15 30 30 60 60 400 400
let worst = 0
let all_ok = 1
let n = 0
foreach name 2g15a 2g15b 2g30a 2g30b 2g60a 2g60b 4g15a 4g15b 4g30a 4g30b 4g60a 4g60b 2g400a 2g400b
  let n = n + 1
  set k = $cases[$&n]
  let from = release_s[n - 1]
  let to = window_end_s[n - 1]
  let tdn = 0
  let tup = 0
  let tdn_fall = 0
  meas tran tdn when v(dn$k)=$&half rise=1 from=$&from to=$&to
  meas tran tup when v(up$k)=$&half rise=1 from=$&from to=$&to
  meas tran tdn_fall when v(dn$k)=$&half fall=1 from=$&from to=$&to
  let alone_ps = 1e12 * (tup - tdn)
  let error_ps = abs(alone_ps - short_ps[n - 1])
  let worst = max(worst, error_ps)
  let ok = (tdn gt 0) and (tdn lt tup) and (tdn_fall gt tup)
  let all_ok = all_ok and ok
  echo dn_alone_ps_$name = $&alone_ps
end
echo first_dn_error_ps = $&worst
echo release_lengthens = $&all_ok
.endc
.end
