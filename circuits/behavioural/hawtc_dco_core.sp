* hawtc_dco_core behavioural view, limiting transconductor
.subckt hawtc_dco_core TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0]
+ CLASSB EN IREF_DCO IREF_BP
.param VK=0.15 ILSB=100u CFIX=1.2608p
* tail code, off while EN = 0
BIT ITAIL VSS V = {ILSB} * (0.5 + 0.5 * tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09)) * (
+  32 * (0.5 + 0.5 * tanh((v(TAIL[5],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +16 * (0.5 + 0.5 * tanh((v(TAIL[4],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 8 * (0.5 + 0.5 * tanh((v(TAIL[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 4 * (0.5 + 0.5 * tanh((v(TAIL[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 2 * (0.5 + 0.5 * tanh((v(TAIL[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 1 * (0.5 + 0.5 * tanh((v(TAIL[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
* class-C pulses put more fundamental into the tank for the same tail current
BK KC VSS V = 1.17 - 0.17 * (0.5 + 0.5 * tanh((v(CLASSB,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* the pair, each drain draws only above ground
BP TP VSS I = v(KC) * v(ITAIL) / 2 * (1 - tanh(v(TP,TN) / VK)) * 0.5 * (1 + tanh(v(TP,VSS) / 0.1))
BN TN VSS I = v(KC) * v(ITAIL) / 2 * (1 + tanh(v(TP,TN) / VK)) * 0.5 * (1 + tanh(v(TN,VSS) / 0.1))
* fixed capacitance, trimmed in the dco tuning deck for 3.2 GHz at mid codes
CFIX TP TN {CFIX}
* bias mirror loads
RDCO IREF_DCO VSS 40k
RBP IREF_BP VSS 40k
* VCT draws nothing here
RVCT VCT VSS 1G
* transistor-view nets for the dco bench's initial condition
BVBC vbc VSS V = 0.35
BVBG vbg VSS V = v(vbc,VSS) + (v(VCT,VSS) - v(vbc,VSS)) * (1.17 - v(KC,VSS)) / 0.17
BGP gp VSS V = v(vbg,VSS) + v(TN,VCT)
BGN gn VSS V = v(vbg,VSS) + v(TP,VCT)
BTAIL tail VSS V = 0
BVGT vgt VSS V = 0.69
BVGF vgf VSS V = 1.35
BVGD vgd VSS V = 0.69
BVCAS vcas VSS V = 0.81
.ends hawtc_dco_core
