* hawtc_clkbuf, behavioural view: CML-to-CMOS buffer from the tank to the
* serializer. CK is high while v(TP,TN) > 0, CKB the opposite: a 100 ohm CMOS
* output stage each, switched within 50 mV of the tank's zero crossing, whose load
* current (the deck's 100 fF on each output) is drawn from VDD.
.subckt hawtc_clkbuf TP TN VDD VSS IREF_BUF CK CKB
BW w VSS V = 0.5 + 0.5 * tanh(v(TP,TN) / 0.05)
BKP VDD CK I = v(VDD,CK) / 100 * v(w)
BKN CK VSS I = v(CK,VSS) / 100 * (1 - v(w))
BBP VDD CKB I = v(VDD,CKB) / 100 * (1 - v(w))
BBN CKB VSS I = v(CKB,VSS) / 100 * v(w)
* the CML stages' supply current (HAWTC architecture, Budgets: 6.5 mW with the
* serializer's 2.1 mW drawn above)
IQ VDD VSS 2.4m
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_BUF VSS 40k
CW1 CK VSS 5f
CW2 CKB VSS 5f
.ends hawtc_clkbuf
