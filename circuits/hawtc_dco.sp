* hawtc_dco: the DCO assembly (HAWTC architecture, Blocks and ports; a level above
* the leaf blocks, .included by the decks, never a cell). Core, coarse, fine and
* proportional banks, coil, tank regulator, and the tank nodes' wire load of 40 fF
* each to VSS (HAWTC block interfaces, Wire loads).
*
* Instances inside hawtc_dco (for probes and .ic from a top level that instantiates
* it as xdco, e.g. v(xdco.xcore.tail)):
*   xcore    hawtc_dco_core    pair, gate bias, tail DAC, tank padding capacitor
*   xcoarse  hawtc_dco_coarse  binary MIM bank, CC
*   xfine    hawtc_dco_fine    thermometer bank, CF
*   xprop    hawtc_dco_prop    thermometer bank, CP
*   xcoil    hawtc_coil        1.5 nH, Q = 10, centre tap on vct
*   xreg     hawtc_tankreg     vct = 1.3 V at tt
* Figures (dco.measure through dco_tune.sp, real banks, divider, buffer, peak
* detector and bias on the tank; centre = CC 31, CF 32, CP 16, class-C, tail 40):
*                        tt       ss_hot   ff_cold
*   fmin (all on), GHz   2.900    2.724    3.100
*   fmax (all off), GHz  3.596    3.418    3.797
*   centre, GHz          3.1985   3.018    3.402
*   band overlap min, %  53.0     49.1     58.6
*   fine step, kHz       327-383  359-423  321-377
*   amplitude centre, V  0.892    0.774    1.045
*   class-B shift, MHz   -0.32    -0.25    -0.92   (class-B at tail 32)
*   stress, V            1.825    1.739    1.917
*   DCO power, mW        7.35     7.07     7.98
* (ss_hot and ff_cold with the padding at 15.25 um, tt with 15.35 um.)
* Internal nets: vct (coil centre tap); in xcore: tail, gp (gate of the TP device),
* gn (gate of the TN device), vbg (gate bias node), vbc (class-C bias), vgt (tail
* DAC gate line); in xreg: ng (pass gate), vref, am, tl.
.subckt hawtc_dco TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0] CF[63] CF[62]
+ CF[61] CF[60] CF[59] CF[58] CF[57] CF[56] CF[55] CF[54] CF[53] CF[52] CF[51]
+ CF[50] CF[49] CF[48] CF[47] CF[46] CF[45] CF[44] CF[43] CF[42] CF[41] CF[40]
+ CF[39] CF[38] CF[37] CF[36] CF[35] CF[34] CF[33] CF[32] CF[31] CF[30] CF[29]
+ CF[28] CF[27] CF[26] CF[25] CF[24] CF[23] CF[22] CF[21] CF[20] CF[19] CF[18]
+ CF[17] CF[16] CF[15] CF[14] CF[13] CF[12] CF[11] CF[10] CF[9] CF[8] CF[7] CF[6]
+ CF[5] CF[4] CF[3] CF[2] CF[1] CF[0] CP[31] CP[30] CP[29] CP[28] CP[27] CP[26]
+ CP[25] CP[24] CP[23] CP[22] CP[21] CP[20] CP[19] CP[18] CP[17] CP[16] CP[15]
+ CP[14] CP[13] CP[12] CP[11] CP[10] CP[9] CP[8] CP[7] CP[6] CP[5] CP[4] CP[3] CP[2]
+ CP[1] CP[0] TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0] CLASSB EN IREF_DCO
+ IREF_BP IREF_REG
xcore TP TN vct VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0] CLASSB
+ IREF_DCO IREF_BP hawtc_dco_core
xcoarse TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0] hawtc_dco_coarse
xfine TP TN VDD VSS CF[63] CF[62] CF[61] CF[60] CF[59] CF[58] CF[57] CF[56] CF[55]
+ CF[54] CF[53] CF[52] CF[51] CF[50] CF[49] CF[48] CF[47] CF[46] CF[45] CF[44]
+ CF[43] CF[42] CF[41] CF[40] CF[39] CF[38] CF[37] CF[36] CF[35] CF[34] CF[33]
+ CF[32] CF[31] CF[30] CF[29] CF[28] CF[27] CF[26] CF[25] CF[24] CF[23] CF[22]
+ CF[21] CF[20] CF[19] CF[18] CF[17] CF[16] CF[15] CF[14] CF[13] CF[12] CF[11]
+ CF[10] CF[9] CF[8] CF[7] CF[6] CF[5] CF[4] CF[3] CF[2] CF[1] CF[0] hawtc_dco_fine
xprop TP TN VDD VSS CP[31] CP[30] CP[29] CP[28] CP[27] CP[26] CP[25] CP[24] CP[23]
+ CP[22] CP[21] CP[20] CP[19] CP[18] CP[17] CP[16] CP[15] CP[14] CP[13] CP[12]
+ CP[11] CP[10] CP[9] CP[8] CP[7] CP[6] CP[5] CP[4] CP[3] CP[2] CP[1] CP[0]
+ hawtc_dco_prop
xcoil TP TN vct VSS hawtc_coil
xreg VDD VSS EN IREF_REG vct hawtc_tankreg
* tank wire load until the DCO is drawn
CWP TP VSS 40f
CWN TN VSS 40f
.ends hawtc_dco
