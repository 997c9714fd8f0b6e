* hawtc_div16 behavioural view, ripple of four toggles
* each output is an algebraic function of its clock, so FB's edge follows D2's
* whatever the time steps. reset holds the count at 8 so the first FB rise after a
* release lands on the next REF edge
.subckt hawtc_div16 D2 D2B VDD VSS RSTN FB FBB FBL
.param G=3.3e-4
* reset weight
BRS rs VSS V = 0.5 * (1 - tanh((v(RSTN,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* stage 1 on D2, reset to 0
BW1 w1 VSS V = 0.5 + 0.5 * tanh((v(D2,VSS) - 0.5 * v(VDD,VSS)) / 0.27)
BWS1 ws1 VSS V = 0.5 + 0.5 * tanh((v(D2,VSS) - 0.9 * v(VDD,VSS)) / 0.036)
BWM1 wm1 VSS V = 0.5 + 0.5 * tanh((0.1 * v(VDD,VSS) - v(D2,VSS)) / 0.036)
CM1 m1 VSS 1f
CS1 s1 VSS 1f
BM1 VSS m1 I = G * ((1 - v(rs)) * v(wm1) * (0.5 + 0.5 * tanh((0.5 - v(s1,VSS)) / 0.05) - v(m1,VSS))
+ + 10 * v(rs) * (0 - v(m1,VSS)))
BS1 VSS s1 I = G * ((1 - v(rs)) * v(ws1) * (v(m1,VSS) - v(s1,VSS))
+ + 10 * v(rs) * (0 - v(s1,VSS)))
BQ1 q1 VSS V = (1 - v(w1)) * v(s1,VSS) + v(w1) * v(m1,VSS)
* stage 2, reset to 0
BW2 w2 VSS V = 0.5 + 0.5 * tanh(((1 - v(q1)) - 0.5) / 0.15)
BWS2 ws2 VSS V = 0.5 + 0.5 * tanh(((1 - v(q1)) - 0.9) / 0.02)
BWM2 wm2 VSS V = 0.5 + 0.5 * tanh((0.1 - (1 - v(q1))) / 0.02)
CM2 m2 VSS 1f
CS2 s2 VSS 1f
BM2 VSS m2 I = G * ((1 - v(rs)) * v(wm2) * (0.5 + 0.5 * tanh((0.5 - v(s2,VSS)) / 0.05) - v(m2,VSS))
+ + 10 * v(rs) * (0 - v(m2,VSS)))
BS2 VSS s2 I = G * ((1 - v(rs)) * v(ws2) * (v(m2,VSS) - v(s2,VSS))
+ + 10 * v(rs) * (0 - v(s2,VSS)))
BQ2 q2 VSS V = (1 - v(w2)) * v(s2,VSS) + v(w2) * v(m2,VSS)
* stage 3, reset to 0
BW3 w3 VSS V = 0.5 + 0.5 * tanh(((1 - v(q2)) - 0.5) / 0.15)
BWS3 ws3 VSS V = 0.5 + 0.5 * tanh(((1 - v(q2)) - 0.9) / 0.02)
BWM3 wm3 VSS V = 0.5 + 0.5 * tanh((0.1 - (1 - v(q2))) / 0.02)
CM3 m3 VSS 1f
CS3 s3 VSS 1f
BM3 VSS m3 I = G * ((1 - v(rs)) * v(wm3) * (0.5 + 0.5 * tanh((0.5 - v(s3,VSS)) / 0.05) - v(m3,VSS))
+ + 10 * v(rs) * (0 - v(m3,VSS)))
BS3 VSS s3 I = G * ((1 - v(rs)) * v(ws3) * (v(m3,VSS) - v(s3,VSS))
+ + 10 * v(rs) * (0 - v(s3,VSS)))
BQ3 q3 VSS V = (1 - v(w3)) * v(s3,VSS) + v(w3) * v(m3,VSS)
* stage 4, reset to 1
BW4 w4 VSS V = 0.5 + 0.5 * tanh(((1 - v(q3)) - 0.5) / 0.15)
BWS4 ws4 VSS V = 0.5 + 0.5 * tanh(((1 - v(q3)) - 0.9) / 0.02)
BWM4 wm4 VSS V = 0.5 + 0.5 * tanh((0.1 - (1 - v(q3))) / 0.02)
CM4 m4 VSS 1f
CS4 s4 VSS 1f
BM4 VSS m4 I = G * ((1 - v(rs)) * v(wm4) * (0.5 + 0.5 * tanh((0.5 - v(s4,VSS)) / 0.05) - v(m4,VSS))
+ + 10 * v(rs) * (1 - v(m4,VSS)))
BS4 VSS s4 I = G * ((1 - v(rs)) * v(ws4) * (v(m4,VSS) - v(s4,VSS))
+ + 10 * v(rs) * (1 - v(s4,VSS)))
BQ4 q4 VSS V = (1 - v(w4)) * v(s4,VSS) + v(w4) * v(m4,VSS)
* output retimed on D2, reset to 1. the ripple sharpens each edge about sevenfold,
* so stage 4's edge is far narrower than a time step and its time followed the
* step grid by up to 3 ps; the retimed edge is as wide as D2's and the steps place it
BW5 w5 VSS V = 0.5 + 0.5 * tanh((v(D2,VSS) - 0.5 * v(VDD,VSS)) / (0.35 * v(VDD,VSS)))
CM5 m5 VSS 1f
CS5 s5 VSS 1f
BM5 VSS m5 I = G * ((1 - v(rs)) * v(wm1) * (v(q4) - v(m5,VSS))
+ + 10 * v(rs) * (1 - v(m5,VSS)))
BS5 VSS s5 I = G * ((1 - v(rs)) * v(ws1) * (v(m5,VSS) - v(s5,VSS))
+ + 10 * v(rs) * (1 - v(s5,VSS)))
BQ5 q5 VSS V = (1 - v(w5)) * v(s5,VSS) + v(w5) * v(m5,VSS)
* outputs, 2 kohm edges the time steps resolve
BO1 o1 VSS V = v(VDD,VSS) * v(q5) + v(VSS)
BO2 o2 VSS V = v(VDD,VSS) * (1 - v(q5)) + v(VSS)
RO1 o1 FB 2k
RO2 o2 FBB 2k
RO3 o1 FBL 2k
* supply current
IQ VDD VSS 0.55m
* input capacitance
CD2 D2 VSS 2f
CD2B D2B VSS 2f
* wire loads
CW1 FB VSS 5f
CW2 FBB VSS 5f
.ends hawtc_div16
