* hawtc_bbpd behavioural view
* the decision is the order of REF's and FB's mid-swing crossings, which is FB's
* level at REF's crossing of VDD/2. skew moves the trip later by its value
.subckt hawtc_bbpd REF FB FBB VDD VSS PD params: skew=0
.param G=3.3e-4
* REF and FB past mid-swing
BER er VSS V = 0.5 + 0.5 * tanh((v(REF,VSS) - 0.5 * v(VDD,VSS)) / 0.1)
BEF ef VSS V = 0.5 + 0.5 * tanh(v(FB,FBB) / 0.2)
* time steps over REF's edge
* a charge that ripples with REF's level below mid-swing makes the truncation
* error control take steps of about 0.1 ps there, so FB's edge near lock, which
* starts with a step in the divider's view, is not moved to a coarse time point
BTR tr VSS V = (0.5 + 0.5 * tanh((0.5 * v(VDD,VSS) - v(REF,VSS)) / 0.02))
+ * sin(v(REF,VSS) * 600)
CTR tr VSS 1p
* phases of REF
BLO lo VSS V = (0.5 + 0.5 * tanh((0.1 * v(VDD,VSS) - v(REF,VSS)) / 0.02))
+ * (0.5 + 0.5 * tanh((-0.8 * v(VDD,VSS) - v(FB,FBB)) / 0.04))
BLR lr VSS V = 0.5 + 0.5 * tanh((0.1 * v(VDD,VSS) - v(REF,VSS)) / 0.02)
BHI hi VSS V = 0.5 + 0.5 * tanh((v(REF,VSS) - 0.9 * v(VDD,VSS)) / 0.02)
* order of the crossings
* x rises 1 V a ps while FB alone is past mid-swing and falls while REF alone is,
* both time integrals of smooth steps, so its sign does not follow the time
* points. it is held once REF is high, so the falling edges leave it, clamped at
* 2 V, and set to skew while REF and FB are both low
CX x VSS 1f
BX VSS x I = 1e-3 * (1 - v(hi)) * (v(ef) * (1 - v(er))
+ * (0.5 - 0.5 * tanh((v(x,VSS) - 2) / 0.1))
+ - v(er) * (1 - v(ef)) * (0.5 + 0.5 * tanh((v(x,VSS) + 2) / 0.1)))
+ - 1e-3 * v(lo) * (v(x,VSS) - skew * 1e12)
* comparator and retiming states
CA2 a2 VSS 1f
CB b VSS 1f
BA2 VSS a2 I = G * (v(hi) * (0.5 + 0.5 * tanh(v(x,VSS) / 1e-3) - v(a2,VSS))
+ + (1 - v(hi)) * (0.5 + 0.5 * tanh((v(a2,VSS) - 0.5) / 0.08) - v(a2,VSS)))
BB VSS b I = G * (v(lr) * (v(a2,VSS) - v(b,VSS))
+ + (1 - v(lr)) * (0.5 + 0.5 * tanh((v(b,VSS) - 0.5) / 0.08) - v(b,VSS)))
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
