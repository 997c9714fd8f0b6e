* hawtc_div2_cml: CML divide-by-2 straight from the tank, and a small CMOS output
* stage giving D2/D2B full-swing at 1.6 GHz (HAWTC architecture, Blocks and ports).
* Free-running: no reset. Clock devices take TP/TN at the tank common mode (1.3 V).
* Tails mirror IREF_DIV (15 uA nominal, 10 to 20 uA) by 14: about 210 uA a latch.
* Figures per corner come from the divider bench (divide-by-2 then divide-by-16).

* One CML latch: tracks D while CK is high, holds while CKB is high.
* Drain areas are given (0.29 um diffusion) so junction loads count.
.subckt hawtc_div2_cml_latch D DB CK CKB Q QB VDD VSS VB
* loads: res_high_po 0.7 x 3 um, about 1.95 kohm: 0.41 V swing at 210 uA; the
* latch is slowed on purpose (see the holding pair); 0.7 um wide for matching
XRL1 VDD Q VSS sky130_fd_pr__res_high_po w=0.7 l=3
XRL2 VDD QB VSS sky130_fd_pr__res_high_po w=0.7 l=3.06
* (2 % longer: a few mV of offset break the balanced state that a simulator's
* symmetric operating point would otherwise keep; silicon needs no such help)
* tracking pair, low-threshold: its sources sit ~0.3 V higher than a regular
* device's would, which leaves the clock pair and the tail their headroom; 2 um
* gives a tracking gain near 2.5 with the loads
XMD1 QB D  NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 Q  DB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holding pair 2.5 times the tracking pair: when the clock sits at its crossing the
* latch stays bistable, so the pair of latches cannot self-oscillate (with equal
* pairs it ran at ~6 GHz and a 0.5 V clock could not pull it; see the divider notes)
XMH1 Q  QB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMH2 QB Q  NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* clock pair on the tank, low-threshold: with its gates at 1.3 V a regular device
* needs ~1.17 V of gate drive at 1 um and leaves the tail in triode; 2 um steers
* the tail nearly fully from 0.25 V single-ended (0.5 V differential peak), where
* 1 um left the latches undecided; two such gates make ~5 fF on each tank node
XMC1 NS1 CK  NT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 NS2 CKB NT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 14 units of 2 x 0.5 um against the diode's 1 (210 uA from 15 uA); 0.5 um
* for output resistance, 2 um wide for a small saturation voltage (~0.15 V)
XMT NT VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14
.ends hawtc_div2_cml_latch

* AC-coupled, self-biased CML-to-CMOS converter: one for each polarity.
.subckt hawtc_div2_cml_conv IN OUT VDD VSS
* coupling: MIM 4 x 4 um, about 32 fF against ~3 fF of gate: ~90 % of the swing passes
XCC IN G sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* bias: res_xhigh_po 0.35 x 10 um, about 74 kohm (tt) from output to input: RC
* about 2.4 ns with the coupling capacitor, long against the 0.625 ns period
XRF G A VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
* first inverter sits at its own threshold: kept small, since it draws a standing
* current there
XN1 A G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 A G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter restores full swing
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.78 ps=2.78
* output driver: the divide-by-16 clock gates plus 5 fF of wire
XN3 OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hawtc_div2_cml_conv

.subckt hawtc_div2_cml TP TN VDD VSS IREF_DIV D2 D2B
* bias diode for IREF_DIV (the bias block's PMOS mirror feeds it): 2 x 0.5 um
XMB IREF_DIV IREF_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
* master tracks on TP high, slave on TN high; the slave's output returns crossed
XL1 Q2B Q2 TP TN Q1 Q1B VDD VSS IREF_DIV hawtc_div2_cml_latch
XL2 Q1 Q1B TN TP Q2 Q2B VDD VSS IREF_DIV hawtc_div2_cml_latch
* each polarity through its own converter (one inversion: D2 follows Q2B)
XO1 Q2 D2 VDD VSS hawtc_div2_cml_conv
XO2 Q2B D2B VDD VSS hawtc_div2_cml_conv
* weak cross-coupled pair ties the two outputs' edges together
XNX1 D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPX1 D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNX2 D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPX2 D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* wire loads until drawn (HAWTC interfaces, Wire loads)
CW1 D2 VSS 5f
CW2 D2B VSS 5f
.ends hawtc_div2_cml
