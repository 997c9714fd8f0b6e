* hawtc_tankreg, behavioural view: the coil centre tap held at VDD x 13/18 (1.3 V at
* 1.8 V, the transistor view's reference ratio) while EN = 1.
* The current it sources into VCT is drawn from VDD (F mirror), plus 100 uA of its
* own, so the supply power counts the tank. 20 pF stands for the large decoupling.
.subckt hawtc_tankreg VDD VSS EN IREF_REG VCT
* EN as a 0..1 weight, threshold at VDD/2
BREF vref VSS V = v(VDD,VSS) * 13 / 18 * 0.5 * (1 + tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* a unity follower of vref
EF ng VSS vref VSS 1
VSNS ng out 0
* 0.2 ohm: the regulator's output resistance at 3.2 GHz is the decoupling's
ROUT out VCT 0.2
CDEC VCT VSS 20p
FSUP VDD VSS VSNS 1
* own quiescent current (the reference divider, amplifier and bleed), EN weighted
BQ VDD VSS I = 100u * 0.5 * (1 + tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* IREF_REG receives the bias mirror: a diode's 0.6 V at 15 uA
RIREF IREF_REG VSS 40k
* nets of the transistor view that the DCO bench probes for its initial condition
* (vref and ng above, the amplifier's am and tl here), held at mid supply
BAM am VSS V = v(VDD,VSS) / 2
BTL tl VSS V = v(VDD,VSS) / 2
.ends hawtc_tankreg
