* hawtc_div2_cml, behavioural view: a divide-by-2 on the tank, free-running.
* A master-slave toggle whose output is an algebraic function of the tank voltage,
* so that D2's edges follow the tank's rising zero crossings exactly and owe
* nothing to the simulator's steps (a latch's own dynamics, integrated with 5 ps
* steps, moved FB by up to 3 ps from cycle to cycle):
*   W  = 0.5 + 0.5 tanh(v(TP,TN) / 0.15 V)      the tank's sign, smooth
*   Q  = (1 - W) S + W M                        output: S while the tank is
*                                               negative, M while it is positive
*   S follows M only while v(TP,TN) > 0.25 V, M follows not-S (1 - S, sharpened
*   by a tanh of gain 10 so that the pair leaves the balance S = M = 0.5, where it
*   otherwise rests) only while v(TP,TN) < -0.25 V: each state moves while its
*   weight in Q is nil, so Q changes only through W, at the rising zero crossing.
* State nodes S and M are 0..1 on 1 fF with a 3 ps time constant. D2 and D2B are
* VDD x Q and VDD x (1 - Q) behind 100 ohm: edges of about 17 ps.
.subckt hawtc_div2_cml TP TN VDD VSS IREF_DIV D2 D2B
.param G=3.3e-4
BW w VSS V = 0.5 + 0.5 * tanh(v(TP,TN) / 0.15)
BWS ws VSS V = 0.5 + 0.5 * tanh((v(TP,TN) - 0.25) / 0.03)
BWM wm VSS V = 0.5 + 0.5 * tanh((-v(TP,TN) - 0.25) / 0.03)
CM m VSS 1f
CS s VSS 1f
BM VSS m I = G * v(wm) * (0.5 + 0.5 * tanh((0.5 - v(s,VSS)) / 0.05) - v(m,VSS))
BS VSS s I = G * v(ws) * (v(m,VSS) - v(s,VSS))
BQ q VSS V = (1 - v(w)) * v(s,VSS) + v(w) * v(m,VSS)
BO1 o1 VSS V = v(VDD,VSS) * v(q) + v(VSS)
BO2 o2 VSS V = v(VDD,VSS) * (1 - v(q)) + v(VSS)
RO1 o1 D2 100
RO2 o2 D2B 100
* the CML stages' supply current (HAWTC architecture, Budgets: 3.0 mW)
IQ VDD VSS 1.6m
* CML input capacitance on the tank
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_DIV VSS 40k
* wire loads (HAWTC block interfaces, Wire loads)
CW1 D2 VSS 5f
CW2 D2B VSS 5f
.ends hawtc_div2_cml
