* two inverters in a buffer, placed twice, and a kit-style cell whose parasitics hold no device
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt
+ l=20n nfin=1 $ continued
.ends inv

.subckt wire_rc a b
r1 a b 10
c1 b 0 0.1f
.ends wire_rc

.subckt KITCELL VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027
x_wire A Y wire_rc
.ends KITCELL

.subckt pair in out vdd vss
Xfirst in mid vdd vss inv
Xsecond mid out vdd vss inv
Xkit vss vdd mid spare KITCELL
Cw_mid mid vss {0.15f*wire}
.ends pair

.subckt top in out vdd vss
Xa in between vdd vss pair
Xb between out vdd vss pair
.ends top
