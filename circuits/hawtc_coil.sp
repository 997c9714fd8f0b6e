* hawtc_coil centre-tapped tank coil, pi model
.subckt hawtc_coil TP TN CT SUB
* coupled halves
* k = 0.5 is a model value for a centre-tapped spiral. it also sets the
* common-mode inductance at 2 f0
LP TP np 0.5n
LN nn TN 0.5n
KPN LP LN 0.5
* metal loss
RSP np CT 1.2
RSN nn CT 1.2
* shunt and substrate loss
* the oxide capacitance and substrate resistance are model values until the coil
* is drawn and extracted. RSH is set so the whole coil gives its Q at 3.2 GHz
RSH TP TN 1.6k
COXP TP sp 35f
COXN TN sn 35f
RSUBP sp SUB 200
RSUBN sn SUB 200
.ends hawtc_coil
