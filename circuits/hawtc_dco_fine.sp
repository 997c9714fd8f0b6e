* hawtc_dco_fine thermometer fine bank

.subckt hawtc_dco_fine_unit TP TN C VDD VSS
* local inverter, minimum size for common-mode charge only
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XN1 S C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 S C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* mos capacitor pair
* the channel node is a virtual ground shared by both sides. the size sets the step
* and stays inside one model bin
XMP S TP S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.235
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMN S TN S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.235
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* channel-node capacitor
* a rising CF couples through the inverter's overlap into S while S sits at VDD,
* and without it S overshot VDD at ff_cold
XMD VSS S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends hawtc_dco_fine_unit

.subckt hawtc_dco_fine TP TN VDD VSS CF[63] CF[62] CF[61] CF[60] CF[59] CF[58] CF[57] CF[56] CF[55] CF[54] CF[53] CF[52] CF[51] CF[50] CF[49] CF[48] CF[47] CF[46] CF[45] CF[44] CF[43] CF[42] CF[41] CF[40] CF[39] CF[38] CF[37] CF[36] CF[35] CF[34] CF[33] CF[32] CF[31] CF[30] CF[29] CF[28] CF[27] CF[26] CF[25] CF[24] CF[23] CF[22] CF[21] CF[20] CF[19] CF[18] CF[17] CF[16] CF[15] CF[14] CF[13] CF[12] CF[11] CF[10] CF[9] CF[8] CF[7] CF[6] CF[5] CF[4] CF[3] CF[2] CF[1] CF[0]
XU63 TP TN CF[63] VDD VSS hawtc_dco_fine_unit
XU62 TP TN CF[62] VDD VSS hawtc_dco_fine_unit
XU61 TP TN CF[61] VDD VSS hawtc_dco_fine_unit
XU60 TP TN CF[60] VDD VSS hawtc_dco_fine_unit
XU59 TP TN CF[59] VDD VSS hawtc_dco_fine_unit
XU58 TP TN CF[58] VDD VSS hawtc_dco_fine_unit
XU57 TP TN CF[57] VDD VSS hawtc_dco_fine_unit
XU56 TP TN CF[56] VDD VSS hawtc_dco_fine_unit
XU55 TP TN CF[55] VDD VSS hawtc_dco_fine_unit
XU54 TP TN CF[54] VDD VSS hawtc_dco_fine_unit
XU53 TP TN CF[53] VDD VSS hawtc_dco_fine_unit
XU52 TP TN CF[52] VDD VSS hawtc_dco_fine_unit
XU51 TP TN CF[51] VDD VSS hawtc_dco_fine_unit
XU50 TP TN CF[50] VDD VSS hawtc_dco_fine_unit
XU49 TP TN CF[49] VDD VSS hawtc_dco_fine_unit
XU48 TP TN CF[48] VDD VSS hawtc_dco_fine_unit
XU47 TP TN CF[47] VDD VSS hawtc_dco_fine_unit
XU46 TP TN CF[46] VDD VSS hawtc_dco_fine_unit
XU45 TP TN CF[45] VDD VSS hawtc_dco_fine_unit
XU44 TP TN CF[44] VDD VSS hawtc_dco_fine_unit
XU43 TP TN CF[43] VDD VSS hawtc_dco_fine_unit
XU42 TP TN CF[42] VDD VSS hawtc_dco_fine_unit
XU41 TP TN CF[41] VDD VSS hawtc_dco_fine_unit
XU40 TP TN CF[40] VDD VSS hawtc_dco_fine_unit
XU39 TP TN CF[39] VDD VSS hawtc_dco_fine_unit
XU38 TP TN CF[38] VDD VSS hawtc_dco_fine_unit
XU37 TP TN CF[37] VDD VSS hawtc_dco_fine_unit
XU36 TP TN CF[36] VDD VSS hawtc_dco_fine_unit
XU35 TP TN CF[35] VDD VSS hawtc_dco_fine_unit
XU34 TP TN CF[34] VDD VSS hawtc_dco_fine_unit
XU33 TP TN CF[33] VDD VSS hawtc_dco_fine_unit
XU32 TP TN CF[32] VDD VSS hawtc_dco_fine_unit
XU31 TP TN CF[31] VDD VSS hawtc_dco_fine_unit
XU30 TP TN CF[30] VDD VSS hawtc_dco_fine_unit
XU29 TP TN CF[29] VDD VSS hawtc_dco_fine_unit
XU28 TP TN CF[28] VDD VSS hawtc_dco_fine_unit
XU27 TP TN CF[27] VDD VSS hawtc_dco_fine_unit
XU26 TP TN CF[26] VDD VSS hawtc_dco_fine_unit
XU25 TP TN CF[25] VDD VSS hawtc_dco_fine_unit
XU24 TP TN CF[24] VDD VSS hawtc_dco_fine_unit
XU23 TP TN CF[23] VDD VSS hawtc_dco_fine_unit
XU22 TP TN CF[22] VDD VSS hawtc_dco_fine_unit
XU21 TP TN CF[21] VDD VSS hawtc_dco_fine_unit
XU20 TP TN CF[20] VDD VSS hawtc_dco_fine_unit
XU19 TP TN CF[19] VDD VSS hawtc_dco_fine_unit
XU18 TP TN CF[18] VDD VSS hawtc_dco_fine_unit
XU17 TP TN CF[17] VDD VSS hawtc_dco_fine_unit
XU16 TP TN CF[16] VDD VSS hawtc_dco_fine_unit
XU15 TP TN CF[15] VDD VSS hawtc_dco_fine_unit
XU14 TP TN CF[14] VDD VSS hawtc_dco_fine_unit
XU13 TP TN CF[13] VDD VSS hawtc_dco_fine_unit
XU12 TP TN CF[12] VDD VSS hawtc_dco_fine_unit
XU11 TP TN CF[11] VDD VSS hawtc_dco_fine_unit
XU10 TP TN CF[10] VDD VSS hawtc_dco_fine_unit
XU9 TP TN CF[9] VDD VSS hawtc_dco_fine_unit
XU8 TP TN CF[8] VDD VSS hawtc_dco_fine_unit
XU7 TP TN CF[7] VDD VSS hawtc_dco_fine_unit
XU6 TP TN CF[6] VDD VSS hawtc_dco_fine_unit
XU5 TP TN CF[5] VDD VSS hawtc_dco_fine_unit
XU4 TP TN CF[4] VDD VSS hawtc_dco_fine_unit
XU3 TP TN CF[3] VDD VSS hawtc_dco_fine_unit
XU2 TP TN CF[2] VDD VSS hawtc_dco_fine_unit
XU1 TP TN CF[1] VDD VSS hawtc_dco_fine_unit
XU0 TP TN CF[0] VDD VSS hawtc_dco_fine_unit
.ends hawtc_dco_fine
