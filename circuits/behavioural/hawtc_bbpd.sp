* hawtc_bbpd behavioural view
.subckt hawtc_bbpd REF FB FBB VDD VSS PD
.param G=3.3e-4
BD d VSS V = 0.5 + 0.5 * tanh(v(FB,FBB) / 0.3)
* window across REF's rising edge
* FB's level is integrated over REF's edge, so the decision sits on REF's crossing
* whatever the time steps. a tracking sampler lagged FB and held the loop off
BWN win VSS V = 0.25 * (1 + tanh((v(REF,VSS) - 0.01 * v(VDD,VSS)) / 0.002))
+ * (1 + tanh((0.99 * v(VDD,VSS) - v(REF,VSS)) / 0.002))
BHI hi VSS V = 0.5 + 0.5 * tanh((v(REF,VSS) - 0.995 * v(VDD,VSS)) / 0.002)
BLO lo VSS V = 0.5 + 0.5 * tanh((0.005 * v(VDD,VSS) - v(REF,VSS)) / 0.002)
* integrated decision, cleared while REF is low
CX x VSS 1f
BX VSS x I = 1e-5 * v(win) * (v(d) - 0.5) - 1e-4 * v(lo) * v(x,VSS)
* comparator and retiming states
CA2 a2 VSS 1f
CB b VSS 1f
BA2 VSS a2 I = G * (v(hi) * (0.5 + 0.5 * tanh(v(x,VSS) / 1e-4) - v(a2,VSS))
+ + (1 - v(hi)) * (0.5 + 0.5 * tanh((v(a2,VSS) - 0.5) / 0.08) - v(a2,VSS)))
BB VSS b I = G * (v(lo) * (v(a2,VSS) - v(b,VSS))
+ + (1 - v(lo)) * (0.5 + 0.5 * tanh((v(b,VSS) - 0.5) / 0.08) - v(b,VSS)))
* cmos output stage
BPP VDD PD I = v(VDD,PD) / 1500 * v(b,VSS)
BPN PD VSS I = v(PD,VSS) / 1500 * (1 - v(b,VSS))
* supply current
IQ VDD VSS 0.11m
* input capacitance
CF FB VSS 2f
CFB FBB VSS 2f
CR REF VSS 2f
* wire load
CW PD VSS 5f
.ends hawtc_bbpd
