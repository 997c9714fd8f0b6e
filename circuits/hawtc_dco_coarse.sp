* hawtc_dco_coarse binary coarse bank

* lsb unit
.subckt hawtc_dco_coarse_unit TP TN G VDD VSS U=1
* mim pair
* U unit cells in parallel, given to every device as m for matching
XCP TP A sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m={U}
XCN TN B sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m={U}
* switch
* 10 um in 4 fingers keeps the tank Q with every unit on. its overlap and junctions
* set most of the off-state remainder
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
* the four fingers share their inner diffusions, two drain stripes and three
* source stripes of 2.5 um
XSW A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 m={U}
+ ad=1.45 as=2.18 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029
* pull-downs, minimum size
XPDA A G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPDB B G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* off-state bias
* each bottom plate is held at its tank node's common mode, so the switch stays
* reverse biased and every device stays within 1.95 V. minimum size lets the
* plate recover fast after a turn-off. the n-well sits on the tank node, since the
* plate swings below VSS right after a turn-off and an n-well at VDD overstressed it
XPUA TP G A TP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPUB TN G B TN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends hawtc_dco_coarse_unit

* gate driver
* the second inverter scales with U so every bit switches in about the same time
.subckt hawtc_dco_coarse_drv C G VDD VSS U=1
XN1 CB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 CB C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XN2 G CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={U}
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XP2 G CB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={U}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends hawtc_dco_coarse_drv

.subckt hawtc_dco_coarse TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0]
XD5 CC[5] G5 VDD VSS hawtc_dco_coarse_drv U=32
XD4 CC[4] G4 VDD VSS hawtc_dco_coarse_drv U=16
XD3 CC[3] G3 VDD VSS hawtc_dco_coarse_drv U=8
XD2 CC[2] G2 VDD VSS hawtc_dco_coarse_drv U=4
XD1 CC[1] G1 VDD VSS hawtc_dco_coarse_drv U=2
XD0 CC[0] G0 VDD VSS hawtc_dco_coarse_drv U=1
XU5 TP TN G5 VDD VSS hawtc_dco_coarse_unit U=32
XU4 TP TN G4 VDD VSS hawtc_dco_coarse_unit U=16
XU3 TP TN G3 VDD VSS hawtc_dco_coarse_unit U=8
XU2 TP TN G2 VDD VSS hawtc_dco_coarse_unit U=4
XU1 TP TN G1 VDD VSS hawtc_dco_coarse_unit U=2
XU0 TP TN G0 VDD VSS hawtc_dco_coarse_unit U=1
.ends hawtc_dco_coarse
