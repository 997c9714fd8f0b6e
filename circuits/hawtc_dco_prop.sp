* hawtc_dco_prop: proportional capacitor bank of the DCO, 32 thermometer units.
* HAWTC architecture, Blocks and ports; HAWTC design review, R2.
* A unit at 1 adds about 0.025 fF differential (24.3 kHz at 3.2 GHz, 7.6 ppm, run
* bank_cv_prop at tt): the plan's "about 20 kHz", sized up so that the step gear's
* 16 units slew 1.2 ps a REF cycle and a 20 ps step settles within the loop bench's
* 28 cycles (note loop-step-gear-slew); low-gear bandwidth about 2.2 MHz.
* Measured (bank_cv_prop, 0.9 V differential peak at 1.3 V, 3.2 GHz, on a
* 1.649 pF tank): 24.25 kHz at tt, 22.79 kHz at ss_hot, 25.75 kHz at ff_cold
* (1.13:1); bank 17.6 to 18.4 fF at ss_hot, 18.5 to 19.3 fF at ff_cold (CP = 0 to 32).
*
* A unit is two fine-bank-like MOS capacitor pairs switched in opposition: pair
* A (L = 0.165 um) turns on and pair B (L = 0.15 um) turns off when CP goes to
* 1. The step is the difference of the two pairs, about Cox W dL with
* dL = 15 nm on W = 0.50 um (0.42 um gave 0.019 fF, 0.46 um 0.022 fF,
* 0.52 um 0.026 fF): a drawn sub-fF
* difference. Both pairs share process, voltage and temperature, the same
* model bin and the same gate waveform, so overlap, junction and depletion
* terms cancel and the step follows the inversion capacitance per area and the
* drawn dL: its spread over corners stays well inside 1.5:1.
* Channel nodes SA, SB are shared by the TP and TN capacitors (virtual grounds
* for the differential signal). Stress as in the fine bank.

.subckt hawtc_dco_prop_unit TP TN C VDD VSS
* SA = not C (pair A on when C = 1), SB = C (pair B on when C = 0).
XN1 SA C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 SA C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XN2 SB SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP2 SB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Pair A, the longer one.
XAP SA TP SA VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.165
+ ad=0.13 as=0.13 pd=1.5 ps=1.5 nrd=0.63 nrs=0.63
XAN SA TN SA VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.165
+ ad=0.13 as=0.13 pd=1.5 ps=1.5 nrd=0.63 nrs=0.63
* Pair B, minimum length.
XBP SB TP SB VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
+ ad=0.13 as=0.13 pd=1.5 ps=1.5 nrd=0.63 nrs=0.63
XBN SB TN SB VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
+ ad=0.13 as=0.13 pd=1.5 ps=1.5 nrd=0.63 nrs=0.63
* Channel-node capacitors to VSS, 0.42 x 1 um each: they hold the inverters'
* edge feedthrough on a high channel node below 1.95 V at ff_cold (as in the
* fine bank).
XDA VSS SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDB VSS SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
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
