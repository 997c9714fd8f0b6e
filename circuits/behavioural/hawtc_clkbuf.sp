* hawtc_clkbuf behavioural view
.subckt hawtc_clkbuf TP TN VDD VSS IREF_BUF CK CKB
BW w VSS V = 0.5 + 0.5 * tanh(v(TP,TN) / 0.05)
BKP VDD CK I = v(VDD,CK) / 100 * v(w)
BKN CK VSS I = v(CK,VSS) / 100 * (1 - v(w))
BBP VDD CKB I = v(VDD,CKB) / 100 * (1 - v(w))
BBN CKB VSS I = v(CKB,VSS) / 100 * v(w)
* cml stages' supply current
IQ VDD VSS 2.4m
CTP TP VSS 5f
CTN TN VSS 5f
RIREF IREF_BUF VSS 40k
CW1 CK VSS 5f
CW2 CKB VSS 5f
.ends hawtc_clkbuf
