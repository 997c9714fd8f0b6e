* hawtc_dco_prop thermometer proportional bank

.subckt hawtc_dco_prop_unit TP TN C VDD VSS
* local inverters, SA = not C, SB = C
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XN1 SA C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 SA C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XN2 SB SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP2 SB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* pair A, 15 nm longer
* the step is the difference of two pairs switched in opposition, so overlap,
* junction and depletion terms cancel and a sub-fF step follows the drawn length.
* 0.58 um wide puts both pairs in the model bin from 0.55 um, where the step holds
* within 0.3 % over the corners. at 0.50 um, one bin down, it spread 1.13:1
XAP SA TP SA VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.165
+ ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XAN SA TN SA VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.165
+ ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
* pair B, minimum length
XBP SB TP SB VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
+ ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XBN SB TN SB VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
+ ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
* channel-node capacitors
* they hold the inverters' edge feedthrough below 1.95 V at ff_cold
XDA VSS SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDB VSS SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends hawtc_dco_prop_unit

.subckt hawtc_dco_prop TP TN VDD VSS CP[31] CP[30] CP[29] CP[28] CP[27] CP[26] CP[25] CP[24] CP[23] CP[22] CP[21] CP[20] CP[19] CP[18] CP[17] CP[16] CP[15] CP[14] CP[13] CP[12] CP[11] CP[10] CP[9] CP[8] CP[7] CP[6] CP[5] CP[4] CP[3] CP[2] CP[1] CP[0]
XU31 TP TN CP[31] VDD VSS hawtc_dco_prop_unit
XU30 TP TN CP[30] VDD VSS hawtc_dco_prop_unit
XU29 TP TN CP[29] VDD VSS hawtc_dco_prop_unit
XU28 TP TN CP[28] VDD VSS hawtc_dco_prop_unit
XU27 TP TN CP[27] VDD VSS hawtc_dco_prop_unit
XU26 TP TN CP[26] VDD VSS hawtc_dco_prop_unit
XU25 TP TN CP[25] VDD VSS hawtc_dco_prop_unit
XU24 TP TN CP[24] VDD VSS hawtc_dco_prop_unit
XU23 TP TN CP[23] VDD VSS hawtc_dco_prop_unit
XU22 TP TN CP[22] VDD VSS hawtc_dco_prop_unit
XU21 TP TN CP[21] VDD VSS hawtc_dco_prop_unit
XU20 TP TN CP[20] VDD VSS hawtc_dco_prop_unit
XU19 TP TN CP[19] VDD VSS hawtc_dco_prop_unit
XU18 TP TN CP[18] VDD VSS hawtc_dco_prop_unit
XU17 TP TN CP[17] VDD VSS hawtc_dco_prop_unit
XU16 TP TN CP[16] VDD VSS hawtc_dco_prop_unit
XU15 TP TN CP[15] VDD VSS hawtc_dco_prop_unit
XU14 TP TN CP[14] VDD VSS hawtc_dco_prop_unit
XU13 TP TN CP[13] VDD VSS hawtc_dco_prop_unit
XU12 TP TN CP[12] VDD VSS hawtc_dco_prop_unit
XU11 TP TN CP[11] VDD VSS hawtc_dco_prop_unit
XU10 TP TN CP[10] VDD VSS hawtc_dco_prop_unit
XU9 TP TN CP[9] VDD VSS hawtc_dco_prop_unit
XU8 TP TN CP[8] VDD VSS hawtc_dco_prop_unit
XU7 TP TN CP[7] VDD VSS hawtc_dco_prop_unit
XU6 TP TN CP[6] VDD VSS hawtc_dco_prop_unit
XU5 TP TN CP[5] VDD VSS hawtc_dco_prop_unit
XU4 TP TN CP[4] VDD VSS hawtc_dco_prop_unit
XU3 TP TN CP[3] VDD VSS hawtc_dco_prop_unit
XU2 TP TN CP[2] VDD VSS hawtc_dco_prop_unit
XU1 TP TN CP[1] VDD VSS hawtc_dco_prop_unit
XU0 TP TN CP[0] VDD VSS hawtc_dco_prop_unit
.ends hawtc_dco_prop
