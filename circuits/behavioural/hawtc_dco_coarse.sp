* hawtc_dco_coarse behavioural view
* a capacitance multiplier: the reference capacitors' charging currents, scaled by
* the code, return between TP and TN. the capacitance follows the code without a
* charge step and starts consistent with any tank voltage
.subckt hawtc_dco_coarse TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0]
.param UNIT=10.6f CREF=100f
CRP TP yp {CREF}
VSP yp VSS 0
CRN TN yn {CREF}
VSN yn VSS 0
* code as a count of units
BU u VSS V = (
+   32 * (0.5 + 0.5 * tanh((v(CC[5],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 16 * (0.5 + 0.5 * tanh((v(CC[4],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  8 * (0.5 + 0.5 * tanh((v(CC[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  4 * (0.5 + 0.5 * tanh((v(CC[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  2 * (0.5 + 0.5 * tanh((v(CC[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +  1 * (0.5 + 0.5 * tanh((v(CC[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
BP TP VSS I = v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSP)
BN TN VSS I = -v(u,VSS) * UNIT / CREF * (i(VSP) - i(VSN)) - i(VSN)
.ends hawtc_dco_coarse
