* hawtc_coil, behavioural view: the tank coil as two ideal halves with series loss.
* 1.5 nH differential (HAWTC block interfaces, Tank budget), Q = 10 at 3.2 GHz:
* series R = w L / Q = 3.02 ohm differential, Rp = Q w L = 302 ohm. No coupling
* between the halves, no capacitance to SUB (the transistor view's pi model has it).
.subckt hawtc_coil TP TN CT SUB
L1 TP a 0.75n
R1 a CT 1.508
L2 CT b 0.75n
R2 b TN 1.508
* keeps SUB connected for the netlister; 1 Gohm carries no current worth counting
RS SUB CT 1G
.ends hawtc_coil
