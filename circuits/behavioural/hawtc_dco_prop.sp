* hawtc_dco_prop behavioural view
* a capacitance multiplier like the coarse bank's
.subckt hawtc_dco_prop TP TN VDD VSS CP[31] CP[30] CP[29] CP[28] CP[27] CP[26] CP[25]
+ CP[24] CP[23] CP[22] CP[21] CP[20] CP[19] CP[18] CP[17] CP[16] CP[15] CP[14] CP[13]
+ CP[12] CP[11] CP[10] CP[9] CP[8] CP[7] CP[6] CP[5] CP[4] CP[3] CP[2] CP[1] CP[0]
.param UNIT=0.021f CREF=100f
CRP TP yp {CREF}
VSP yp VSS 0
CRN TN yn {CREF}
VSN yn VSS 0
* code as a count of units
BU u VSS V = (
+    1 * (0.5 + 0.5 * tanh((v(CP[31],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[30],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[29],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[28],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[27],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[26],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[25],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[24],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[23],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[22],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[21],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[20],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[19],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[18],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[17],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[16],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[15],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[14],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[13],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[12],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[11],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[10],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[9],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[8],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[7],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[6],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[5],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[4],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CP[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
BP TP VSS I = v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSP)
BN TN VSS I = -v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSN)
.ends hawtc_dco_prop
