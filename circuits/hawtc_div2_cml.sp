.subckt hawtc_div2_cml_latch D DB CK CKB Q QB VDD VSS VB
* drain areas for 0.29 um of diffusion, so that junction loads count

* loads
* res_high_po 0.7 x 3 um is about 1.95 kohm, a 0.41 V swing at 210 uA. the latch
* is slowed on purpose (see the holding pair), and 0.7 um wide for matching
XRL1 VDD Q VSS sky130_fd_pr__res_high_po w=0.7 l=3
XRL2 VDD QB VSS sky130_fd_pr__res_high_po w=0.7 l=3

* tracking pair
* low threshold lifts its sources about 0.3 V above a regular device's, which
* leaves the clock pair and the tail their headroom. 2 um gives a tracking gain
* near 2.5 with the loads
XMD1 QB D  NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 Q  DB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* holding pair
* 2.5 times the tracking pair keeps the latch bistable while the clock sits at its
* crossing, so the two latches cannot run as a ring by themselves. with equal pairs
* they ran at about 6 GHz and a 0.5 V clock could not pull them
XMH1 Q  QB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMH2 QB Q  NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock pair on the tank
* gates sit at the tank's 1.3 V, where a regular device needs about 1.17 V of drive
* at 1 um and leaves the tail in triode. 2 um steers the tail nearly fully from
* 0.25 V single-ended, and two such gates put about 5 fF on each tank node
XMC1 NS1 CK  NT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 NS2 CKB NT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* 14 units of 2 x 0.5 um against the diode's one, 210 uA from 15 uA. the length is
* for output resistance, the width for about 0.15 V of saturation voltage
XMT NT VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hawtc_div2_cml_latch

.subckt hawtc_div2_cml_conv IN OUT VDD VSS
* ac coupling
* mim 4 x 4 um, about 32 fF against 3 fF of gate, passes about 90 % of the swing
XCC IN G sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* self bias
* res_xhigh_po 0.35 x 10 um, about 74 kohm at tt. with the coupling capacitor that is
* about 2.4 ns, long against the 0.625 ns period
XRF G A VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10

* first inverter
* kept small, since it sits at its own threshold and draws a standing current there
XN1 A G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 A G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full swing
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* driver for the divide-by-16's clock gates and 5 fF of wire
XN3 OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hawtc_div2_cml_conv

.subckt hawtc_div2_cml TP TN VDD VSS IREF_DIV D2 D2B
* bias diode
* 2 x 0.5 um, fed by the bias block's pmos mirror
XMB IREF_DIV IREF_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master and slave
* the master tracks while TP is high, the slave while TN is high, and the slave's
* output returns crossed
XL1 Q2B Q2 TP TN Q1 Q1B VDD VSS IREF_DIV hawtc_div2_cml_latch
XL2 Q1 Q1B TN TP Q2 Q2B VDD VSS IREF_DIV hawtc_div2_cml_latch

* cml to cmos
* one converter for each polarity, each inverting once, so D2 follows Q2B
XO1 Q2 D2 VDD VSS hawtc_div2_cml_conv
XO2 Q2B D2B VDD VSS hawtc_div2_cml_conv

* weak cross-coupled pair ties the two outputs' edges together
XNX1 D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX1 D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX2 D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX2 D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads until drawn
CW1 D2 VSS 5f
CW2 D2B VSS 5f
.ends hawtc_div2_cml
