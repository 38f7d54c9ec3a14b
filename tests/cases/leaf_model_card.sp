.subckt leaf_model_card in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vss vss nmos_fast l=20n nfin=2

* a private device model
* is no kit device
.model nmos_fast nmos level=1 vto=0.2
.ends
