* hawtc_coil: centre-tapped differential tank coil, pi model (HAWTC architecture,
* Blocks and ports). 1.5 nH differential, Q = 10 at 3.2 GHz with its shunt losses
* (Rp = Q w L = 302 ohm differential, HAWTC block interfaces, Tank budget).
* Ports: TP TN tank ends, CT centre tap (to the tank regulator's VCT), SUB substrate.
.subckt hawtc_coil TP TN CT SUB
* two coupled halves, dotted so that a differential current adds their flux:
* Ldiff = 2 Lh (1 + k) = 2 * 0.5 nH * 1.5 = 1.5 nH; k = 0.5 is a
* model value for a centre-tapped spiral, and sets the common-mode (2 f0)
* inductance to Lh (1 - k) / 2 = 0.125 nH between CT and both ends in parallel.
LP TP np 0.5n
LN nn TN 0.5n
KPN LP LN 0.5
* metal loss: 1.2 ohm a half, series Q of the winding 2 pi 3.2G 1.5n / 2.4 = 12.6
RSP np CT 1.2
RSN nn CT 1.2
* shunt loss between the ends (inter-turn and substrate eddy loss lumped) and the
* substrate branch of each end: oxide capacitance under the winding, 35 fF a side
* (a model value until the coil is drawn and extracted), in series with 200 ohm of
* substrate spreading resistance. RSH is set so that the whole coil gives
* Q = 10 at 3.2 GHz: coil bench dco_coil.sp at tt gives Q = 10.02, Rp = 303 ohm,
* L = 1.503 nH differential, resonance 3.202 GHz with 1.632 pF across the ends.
RSH TP TN 1.6k
COXP TP sp 35f
COXN TN sn 35f
RSUBP sp SUB 200
RSUBN sn SUB 200
.ends hawtc_coil
