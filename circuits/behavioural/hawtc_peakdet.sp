* hawtc_peakdet, behavioural view: tank peak detector against the AT target, a
* comparator sampled on CLK's rising edge and retimed on its falling edge.
*   PK follows max(|v(TP,TN)|) with a 10 ps attack and decays with 50 ns
*   target = 0.50 + 0.05 k V differential peak, k = AT code (0..15; 8: 0.90 V)
*   AHI = 1: the peak was above the target at the last CLK rising edge
* (HAWTC architecture, Blocks and ports: hawtc_peakdet; R9).
.subckt hawtc_peakdet TP TN VDD VSS CLK AT[3] AT[2] AT[1] AT[0] IREF_PD AHI
.param G=3.3e-4
CPK pk VSS 1f
BPK VSS pk I = 1e-4 * max(abs(v(TP,TN)) - v(pk,VSS), 0) - 2e-8 * v(pk,VSS)
BTG tg VSS V = 0.5 + 0.05 * (
+   8 * (0.5 + 0.5 * tanh((v(AT[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 4 * (0.5 + 0.5 * tanh((v(AT[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 2 * (0.5 + 0.5 * tanh((v(AT[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 1 * (0.5 + 0.5 * tanh((v(AT[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
* the comparator's decision, 0..1, 5 mV wide
BC c VSS V = 0.5 + 0.5 * tanh((v(pk,VSS) - v(tg,VSS)) / 0.005)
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
* CMOS output stage: 1.5 kohm up or down, weighted by the state, from VDD: edges of
* about 30 ps into the loads here, so that the time points resolve them (with
* 300 ohm, 3 ps edges put 1.6 ps of interpolation error on FB's crossings)
BAP VDD AHI I = v(VDD,AHI) / 1500 * v(b,VSS)
BAN AHI VSS I = v(AHI,VSS) / 1500 * (1 - v(b,VSS))
* supply current (HAWTC architecture, Budgets: 0.4 mW)
IQ VDD VSS 0.22m
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_PD VSS 40k
CW AHI VSS 5f
.ends hawtc_peakdet
