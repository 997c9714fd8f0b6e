* hawtc_dco_fine behavioural view
* a capacitance multiplier like the coarse bank's
.subckt hawtc_dco_fine TP TN VDD VSS CF[63] CF[62] CF[61] CF[60] CF[59] CF[58] CF[57]
+ CF[56] CF[55] CF[54] CF[53] CF[52] CF[51] CF[50] CF[49] CF[48] CF[47] CF[46] CF[45]
+ CF[44] CF[43] CF[42] CF[41] CF[40] CF[39] CF[38] CF[37] CF[36] CF[35] CF[34] CF[33]
+ CF[32] CF[31] CF[30] CF[29] CF[28] CF[27] CF[26] CF[25] CF[24] CF[23] CF[22] CF[21]
+ CF[20] CF[19] CF[18] CF[17] CF[16] CF[15] CF[14] CF[13] CF[12] CF[11] CF[10] CF[9]
+ CF[8] CF[7] CF[6] CF[5] CF[4] CF[3] CF[2] CF[1] CF[0]
.param UNIT=0.33f CREF=100f
CRP TP yp {CREF}
VSP yp VSS 0
CRN TN yn {CREF}
VSN yn VSS 0
* code as a count of units
BU u VSS V = (
+    1 * (0.5 + 0.5 * tanh((v(CF[63],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[62],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[61],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[60],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[59],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[58],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[57],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[56],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[55],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[54],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[53],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[52],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[51],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[50],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[49],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[48],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[47],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[46],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[45],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[44],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[43],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[42],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[41],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[40],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[39],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[38],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[37],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[36],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[35],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[34],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[33],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[32],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[31],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[30],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[29],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[28],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[27],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[26],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[25],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[24],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[23],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[22],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[21],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[20],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[19],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[18],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[17],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[16],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[15],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[14],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[13],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[12],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[11],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[10],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[9],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[8],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[7],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[6],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[5],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[4],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CF[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
BP TP VSS I = v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSP)
BN TN VSS I = -v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSN)
.ends hawtc_dco_fine
