* hawtc_peakdet behavioural view
.subckt hawtc_peakdet TP TN VDD VSS CLK AT[3] AT[2] AT[1] AT[0] IREF_PD AHI
.param G=3.3e-4
* peak follower and target
CPK pk VSS 1f
BPK VSS pk I = 1e-4 * max(abs(v(TP,TN)) - v(pk,VSS), 0) - 2e-8 * v(pk,VSS)
BTG tg VSS V = 0.5 + 0.05 * (
+   8 * (0.5 + 0.5 * tanh((v(AT[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 4 * (0.5 + 0.5 * tanh((v(AT[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 2 * (0.5 + 0.5 * tanh((v(AT[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 1 * (0.5 + 0.5 * tanh((v(AT[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
* comparator decision
BC c VSS V = 0.5 + 0.5 * tanh((v(pk,VSS) - v(tg,VSS)) / 0.005)
* sample on CLK's rise, retime on its fall
BTL tl VSS V = 0.5 * (1 - tanh((v(CLK,VSS) - 0.5 * v(VDD,VSS)) / 0.036))
CA1 a1 VSS 1f
CA2 a2 VSS 1f
CB b VSS 1f
BA1 VSS a1 I = G * (v(tl) * (v(c) - v(a1,VSS))
+ + (1 - v(tl)) * (0.5 + 0.5 * tanh((v(a1,VSS) - 0.5) / 0.08) - v(a1,VSS)))
BA2 VSS a2 I = G * ((1 - v(tl)) * (v(a1,VSS) - v(a2,VSS))
+ + v(tl) * (0.5 + 0.5 * tanh((v(a2,VSS) - 0.5) / 0.08) - v(a2,VSS)))
BB VSS b I = G * (v(tl) * (v(a2,VSS) - v(b,VSS))
+ + (1 - v(tl)) * (0.5 + 0.5 * tanh((v(b,VSS) - 0.5) / 0.08) - v(b,VSS)))
* cmos output stage
* 1.5 kohm edges the time steps resolve. faster edges put interpolation error on
* FB's crossings
BAP VDD AHI I = v(VDD,AHI) / 1500 * v(b,VSS)
BAN AHI VSS I = v(AHI,VSS) / 1500 * (1 - v(b,VSS))
* supply current
IQ VDD VSS 0.22m
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_PD VSS 40k
CW AHI VSS 5f
.ends hawtc_peakdet
