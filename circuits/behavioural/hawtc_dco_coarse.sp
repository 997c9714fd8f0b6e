* hawtc_dco_coarse, behavioural view: binary MIM bank, 64 bands: a bit at 1 adds capacitance.
* The bank is a capacitance multiplier on the tank: CRP and CRN (CREF from each tank
* node to VSS, integrated by the simulator like any capacitor) give the nodes'
* charging currents in VSP and VSN; BP and BN return them (the reference capacitors
* load nothing) and put (code x UNIT / CREF) times their difference between TP and
* TN: a differential capacitance that follows the code without a charge step and
* without switch loss, and starts consistent with any initial tank voltage.
* LSB 10.6 fF differential, about 10 MHz at 3.2 GHz (HAWTC block interfaces, Tank budget).
.subckt hawtc_dco_coarse TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0]
.param UNIT=10.6f CREF=100f
CRP TP yp {CREF}
VSP yp VSS 0
CRN TN yn {CREF}
VSN yn VSS 0
* the code as a count of units, each bit a 0..1 weight with its threshold at VDD/2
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
