* hawtc_tankreg behavioural view
.subckt hawtc_tankreg VDD VSS EN IREF_REG VCT
* reference ratio, enabled
BREF vref VSS V = v(VDD,VSS) * 13 / 18 * 0.5 * (1 + tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* unity follower
EF ng VSS vref VSS 1
VSNS ng out 0
* output resistance of the decoupling at 3.2 GHz
ROUT out VCT 0.2
CDEC VCT VSS 20p
* load current drawn from VDD, so the supply power counts the tank
FSUP VDD VSS VSNS 1
* own quiescent current
BQ VDD VSS I = 100u * 0.5 * (1 + tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* bias mirror load
RIREF IREF_REG VSS 40k
* transistor-view nets for the dco bench's initial condition
BAM am VSS V = v(VDD,VSS) / 2
BTL tl VSS V = v(VDD,VSS) / 2
.ends hawtc_tankreg
