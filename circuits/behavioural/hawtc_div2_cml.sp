* hawtc_div2_cml behavioural view, free-running toggle
* the output is an algebraic function of the tank voltage, so D2's edges follow the
* tank's rising zero crossings whatever the time steps. a latch's own dynamics
* moved FB from cycle to cycle
.subckt hawtc_div2_cml TP TN VDD VSS IREF_DIV D2 D2B
.param G=3.3e-4
BW w VSS V = 0.5 + 0.5 * tanh(v(TP,TN) / 0.15)
BWS ws VSS V = 0.5 + 0.5 * tanh((v(TP,TN) - 0.25) / 0.03)
BWM wm VSS V = 0.5 + 0.5 * tanh((-v(TP,TN) - 0.25) / 0.03)
* each state moves only while its weight in q is nil
CM m VSS 1f
CS s VSS 1f
BM VSS m I = G * v(wm) * (0.5 + 0.5 * tanh((0.5 - v(s,VSS)) / 0.05) - v(m,VSS))
BS VSS s I = G * v(ws) * (v(m,VSS) - v(s,VSS))
BQ q VSS V = (1 - v(w)) * v(s,VSS) + v(w) * v(m,VSS)
BO1 o1 VSS V = v(VDD,VSS) * v(q) + v(VSS)
BO2 o2 VSS V = v(VDD,VSS) * (1 - v(q)) + v(VSS)
RO1 o1 D2 100
RO2 o2 D2B 100
* supply current
IQ VDD VSS 1.6m
* input capacitance
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_DIV VSS 40k
* wire loads
CW1 D2 VSS 5f
CW2 D2B VSS 5f
.ends hawtc_div2_cml
