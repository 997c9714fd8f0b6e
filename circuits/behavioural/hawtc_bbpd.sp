* hawtc_bbpd, behavioural view: bang-bang detector, FB against REF's rising edge.
* The decision is the sign of FB's level integrated over REF's rising edge:
*   X = integral of (D - 0.5) over the window where 1 % < v(REF) < 99 % of VDD,
*   D = 0.5 + 0.5 tanh(v(FB,FBB) / 0.3 V)
* REF's edge is a 50 ps ramp, so the window is symmetric about REF's crossing of
* VDD/2 and opens and closes next to the ramp's corners, where the simulator has
* time points, and X > 0 exactly when FB's crossing came first: the decision instant is
* REF's crossing to a fraction of a picosecond whatever the simulator's steps (a
* tracking sampler lagged FB by its time constant and held the loop 2.5 ps off).
* While REF is high A2 follows the sign of X and regenerates (the StrongARM and its
* SR latch); while REF is low B follows A2 (the retiming flop on REF's falling
* edge) and X is cleared. PD = 1: FB early, DCO fast; valid for the next rising
* edge (HAWTC architecture, Loop: latency one REF cycle).
* State nodes are on 1 fF; A2 and B move with a 3 ps time constant.
.subckt hawtc_bbpd REF FB FBB VDD VSS PD
.param G=3.3e-4
BD d VSS V = 0.5 + 0.5 * tanh(v(FB,FBB) / 0.3)
* window: REF between 1 % and 99 % of VDD; high: above 99.5 %; low: below 0.5 %
BWN win VSS V = 0.25 * (1 + tanh((v(REF,VSS) - 0.01 * v(VDD,VSS)) / 0.002))
+ * (1 + tanh((0.99 * v(VDD,VSS) - v(REF,VSS)) / 0.002))
BHI hi VSS V = 0.5 + 0.5 * tanh((v(REF,VSS) - 0.995 * v(VDD,VSS)) / 0.002)
BLO lo VSS V = 0.5 + 0.5 * tanh((0.005 * v(VDD,VSS) - v(REF,VSS)) / 0.002)
* X: 1e-5 x (D - 0.5) over about 49 ps on 1 fF, up to 0.25 V, about 1.5 mV for
* 0.1 ps between the crossings; cleared while REF is low
CX x VSS 1f
BX VSS x I = 1e-5 * v(win) * (v(d) - 0.5) - 1e-4 * v(lo) * v(x,VSS)
CA2 a2 VSS 1f
CB b VSS 1f
BA2 VSS a2 I = G * (v(hi) * (0.5 + 0.5 * tanh(v(x,VSS) / 1e-4) - v(a2,VSS))
+ + (1 - v(hi)) * (0.5 + 0.5 * tanh((v(a2,VSS) - 0.5) / 0.08) - v(a2,VSS)))
BB VSS b I = G * (v(lo) * (v(a2,VSS) - v(b,VSS))
+ + (1 - v(lo)) * (0.5 + 0.5 * tanh((v(b,VSS) - 0.5) / 0.08) - v(b,VSS)))
* CMOS output stage: 1.5 kohm up or down, weighted by B, from VDD
BPP VDD PD I = v(VDD,PD) / 1500 * v(b,VSS)
BPN PD VSS I = v(PD,VSS) / 1500 * (1 - v(b,VSS))
* supply current (HAWTC architecture, Budgets: 0.2 mW)
IQ VDD VSS 0.11m
* input capacitance
CF FB VSS 2f
CFB FBB VSS 2f
CR REF VSS 2f
* wire load (HAWTC block interfaces, Wire loads)
CW PD VSS 5f
.ends hawtc_bbpd
