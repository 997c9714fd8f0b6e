* hawtc_dco_fine: fine capacitor bank of the DCO, 64 equal thermometer units.
* HAWTC architecture, Blocks and ports; HAWTC block interfaces, Tank budget.
* A unit at 1 adds 0.33 fF differential (320 kHz at 3.2 GHz).
* Measured (bank_cv_fine, 0.9 V differential peak at 1.3 V, 3.2 GHz, on a
* 1.649 pF tank): 318.4 kHz at tt, 312.9 kHz at ss_hot, 322.5 kHz at ff_cold;
* bank 13.2 to 34.2 fF at tt (CF = 0 to 64).
*
* A unit is a pair of nfet_01v8 capacitors, gate on the tank node, source and
* drain tied together and driven by a local inverter from CF. CF = 1: the
* channel node is at VSS, the gate (0.85 to 1.75 V over a cycle) is inverted
* over the whole swing and the unit shows its inversion capacitance. CF = 0: the channel node is
* at VDD, Vgs stays below 0 over the cycle, only overlap and a small depletion
* capacitance remain. The channel node is shared by the TP and TN capacitors,
* so it is a virtual ground for the differential signal and the inverter
* carries only common-mode current. Stress: gate to channel at most the tank
* peak (CF = 1), channel to body VDD (CF = 0).

.subckt hawtc_dco_fine_unit TP TN C VDD VSS
* Local inverter: S = not C. Minimum devices: it drives only the channels'
* common-mode charge.
XN1 S C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 S C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* MOS capacitors: 0.5 x 0.235 um. Each steps by about 0.66 fF between inversion
* and depletion (0.42 x 0.2 um stepped 0.44 fF: the step grows about
* 6 fF/um2 of drawn area beyond a 27 nm length offset), so the pair steps
* 0.33 fF differential. Both sizes sit inside one model bin (W 0.42 to 0.55,
* L 0.18 to 0.25).
XMP S TP S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.235
+ ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMN S TN S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.235
+ ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* Channel-node capacitor to VSS, 0.42 x 1 um (about 3 fF while S is high). A
* rising CF couples through the inverter's gate-drain overlap into S while S
* sits at VDD with both capacitors depleted: without it S overshot VDD by
* 0.11 V for about 20 ps at each such edge (2.0 V at ff_cold).
XMD VSS S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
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
