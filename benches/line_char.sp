line characterisation: delay versus control for every code, duty and power
.include $ROOT/circuits/delay_line.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Vbias vdd_bias 0 {vdd}

* INPUT PAIR
Vsource_p source_p 0 pulse(0 {vdd} 0 15p 15p 235p 500p)
Vsource_n source_n 0 pulse({vdd} 0 0 15p 15p 235p 500p)
Rsource_p source_p in_p 100
Rsource_n source_n in_n 100

* CODE AND CONTROL
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vctl vctl 0 0

* BIAS OR PLAIN DRIVE
* The line's bias nets reach either line_bias or the plain sources through bench resistors,
* one of which is set open (1 Tohm) for each case.
Xbias vctl bias_n bias_p vdd_bias 0 line_bias
Rbias_n bias_n vbn 1
Rbias_p bias_p vbp 1
Vplain_n plain_n 0 0
Vplain_p plain_p 0 0
Rplain_n plain_n vbn 1e12
Rplain_p plain_p vbp 1e12

* LINE AND ITS LOADS
Xline in_p in_n tap0 tap1 tap2 tap3 tap4 tap5 vbn vbp c0 c1 c2 c3 vdd_line 0 delay_line
Xbuffer0 tap0 ph0 vdd 0 phase_buffer
Xbuffer1 tap1 ph1 vdd 0 phase_buffer
Xbuffer2 tap2 ph2 vdd 0 phase_buffer
Xbuffer3 tap3 ph3 vdd 0 phase_buffer
Xbuffer4 tap4 ph4 vdd 0 phase_buffer
Xbuffer5 tap5 ph5 vdd 0 phase_buffer
Cload0 ph0 0 {10f*cpas}
Cload1 ph1 0 {10f*cpas}
Cload2 ph2 0 {10f*cpas}
Cload3 ph3 0 {10f*cpas}
Cload4 ph4 0 {10f*cpas}
Cload5 ph5 0 {10f*cpas}

.option method=trap klu rshunt=1e12
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vline) i(vbias) v(vdd)

.control
set noaskquit
op
let supply = v(vdd)
set supply_value = "$&supply"
* Results live in the const plot, which destroy all keeps.
setplot const
destroy all
let vddv = $supply_value
let half = vddv/2
let fraction = vector(8)
let fraction[0] = 0
let fraction[1] = 0.25
let fraction[2] = 0.35
let fraction[3] = 0.45
let fraction[4] = 0.55
let fraction[5] = 0.65
let fraction[6] = 0.75
let fraction[7] = 1
let delay = vector(128)
set separator = "_v"

* TABLE AT 2 GHZ
* Edge n of tap5 is the copy of edge n of tap0, which holds for a delay of several periods.
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vc0 dc = $&b0*$&vddv
  alter vc1 dc = $&b1*$&vddv
  alter vc2 dc = $&b2*$&vddv
  alter vc3 dc = $&b3*$&vddv
  let stop = 1.3e-9 + code*0.09e-9
  let point = 0
  while point < 8
    let level = fraction[point]*vddv
    alter vctl dc = $&level
    tran 1p $&stop 0 1p
    meas tran edge0 when v(tap0)=$&half rise=2
    meas tran edge5 when v(tap5)=$&half rise=2
    let value = (edge5 - edge0)*1e12
    set value_s = "$&value"
    setplot const
    destroy all
    let delay[code*8 + point] = $value_s
    let pct = fraction[point]*100
    set head = d_code$&code
    echo $head$separator$&pct = $value_s
    let point = point + 1
  end
  let code = code + 1
end

* GAIN, OVERLAP AND COVERAGE
let worst_ratio = 0
let worst_excess = 0
let code = 0
while code < 16
  let kmax = 0
  let kmin = 1e9
  let point = 1
  while point < 6
    let step = (fraction[point+1] - fraction[point])*vddv*1000
    let gain = (delay[code*8+point] - delay[code*8+point+1])/step
    if gain > kmax
      let kmax = gain
    end
    if gain < kmin
      let kmin = gain
    end
    let point = point + 1
  end
  let below = (delay[code*8] - delay[code*8+1])/(0.25*vddv*1000)
  let above = (delay[code*8+6] - delay[code*8+7])/(0.25*vddv*1000)
  let outside = below
  if above > below
    let outside = above
  end
  let ratio = kmax/kmin
  echo kdl_min_code$&code = $&kmin
  echo kdl_max_code$&code = $&kmax
  echo kdl_ratio_code$&code = $&ratio
  echo kdl_outside_code$&code = $&outside
  if ratio > worst_ratio
    let worst_ratio = ratio
  end
  let excess = outside/kmax
  if excess > worst_excess
    let worst_excess = excess
  end
  let code = code + 1
end
echo kdl_ratio = $&worst_ratio
echo kdl_outside_over_max = $&worst_excess

let worst_overlap = 1e9
let code = 0
while code < 15
  let upper = delay[code*8+1]
  let lower = delay[(code+1)*8+6]
  let overlap = 200*(upper - lower)/(upper + lower)
  echo overlap_pct = $&overlap
  if overlap < worst_overlap
    let worst_overlap = overlap
  end
  let code = code + 1
end
echo overlap_worst_pct = $&worst_overlap
let shortest = delay[6]
let longest = delay[15*8+1]
echo window_shortest_ps = $&shortest
echo window_longest_ps = $&longest

* CONTROL AT LOCK, 2.0 TO 4.0 GHZ
* For every reference the code whose lock point lies nearest mid window is taken.
let code_a = -1
let code_b = -1
let vctl_a = -1
let vctl_b = -1
let best_a = 1e9
let best_b = 1e9
let tenth = 20
while tenth < 41
  let period = 1e4/tenth
  let chosen = -1
  let distance = 1e9
  let code = 0
  while code < 16
    let point = 1
    while point < 6
      let early = delay[code*8+point]
      let late = delay[code*8+point+1]
      if early >= period
        if late <= period
          let pct = 100*(fraction[point] + (fraction[point+1]-fraction[point])*(early-period)/(early-late))
          if abs(pct - 50) < distance
            let distance = abs(pct - 50)
            let chosen = pct
          end
          if tenth = 40
            if abs(pct - 30) < best_a
              let best_a = abs(pct - 30)
              let code_a = code
              let vctl_a = pct*vddv/100
            end
            if abs(pct - 70) < best_b
              let best_b = abs(pct - 70)
              let code_b = code
              let vctl_b = pct*vddv/100
            end
          end
        end
      end
      let point = point + 1
    end
    let code = code + 1
  end
  echo control_pct = $&chosen
  let tenth = tenth + 1
end
echo code_a = $&code_a
echo vctl_a = $&vctl_a
echo code_b = $&code_b
echo vctl_b = $&vctl_b

* CODE A AT 4 GHZ
alter @vsource_p[pulse] = [ 0 $&vddv 0 15p 15p 110p 250p ]
alter @vsource_n[pulse] = [ $&vddv 0 0 15p 15p 110p 250p ]
let b0 = code_a - 2*floor(code_a/2)
let b1 = floor(code_a/2) - 2*floor(code_a/4)
let b2 = floor(code_a/4) - 2*floor(code_a/8)
let b3 = floor(code_a/8)
alter vc0 dc = $&b0*$&vddv
alter vc1 dc = $&b1*$&vddv
alter vc2 dc = $&b2*$&vddv
alter vc3 dc = $&b3*$&vddv
alter vctl dc = $&vctl_a
tran 1p 3n 0 1p
* Edge counts are not paired here; the tap5 edge taken lies between T/2 and 3T/2 after tap0's.
meas tran edge0 when v(tap0)=$&half rise=4
let window_start = edge0 + 125e-12
meas tran edge5 when v(tap5)=$&half rise=1 from=$&window_start
let delay_4ghz = (edge5 - edge0)*1e12
echo d_code_a_4ghz_ps = $&delay_4ghz
set tap = 0
foreach tap 0 1 2 3 4 5
  meas tran rise1 when v(tap$tap)=$&half rise=6
  meas tran fall1 when v(tap$tap)=$&half fall=1 from=$&rise1
  meas tran rise2 when v(tap$tap)=$&half rise=7
  let duty = 100*(fall1 - rise1)/(rise2 - rise1)
  echo duty_pct = $&duty
end
meas tran line_current avg i(vline) from=2n to=3n
meas tran bias_current avg i(vbias) from=2n to=3n
let line_power = -line_current*vddv*1000
let bias_power = -bias_current*vddv*1000
echo line_power_mw = $&line_power
echo bias_power_mw = $&bias_power
setplot const
destroy all

* PLAIN CELL AT 2 GHZ
alter @vsource_p[pulse] = [ 0 $&vddv 0 15p 15p 235p 500p ]
alter @vsource_n[pulse] = [ $&vddv 0 0 15p 15p 235p 500p ]
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter rbias_n resistance = 1e12
alter rbias_p resistance = 1e12
alter rplain_n resistance = 1
alter rplain_p resistance = 1
let level = 0.4
while level < 0.71
  let complement = vddv - level
  alter vplain_n dc = $&level
  alter vplain_p dc = $&complement
  tran 1p 1.6n 0 1p
  meas tran edge0 when v(tap0)=$&half rise=2
  meas tran edge5 when v(tap5)=$&half rise=2
  let plain = (edge5 - edge0)*1e12
  let millivolts = level*1000
  echo plain_d_mv$&millivolts = $&plain
  setplot const
  destroy all
  let level = level + 0.05
end
.endc
.end
