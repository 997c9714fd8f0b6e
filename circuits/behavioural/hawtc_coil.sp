* hawtc_coil behavioural view, uncoupled halves
.subckt hawtc_coil TP TN CT SUB
L1 TP a 0.75n
R1 a CT 1.508
L2 CT b 0.75n
R2 b TN 1.508
* keeps SUB connected for the netlister
RS SUB CT 1G
.ends hawtc_coil
