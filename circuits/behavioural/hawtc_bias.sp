* hawtc_bias behavioural view
.subckt hawtc_bias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG
BEN wen VSS V = 0.5 + 0.5 * tanh((v(EN,VSS) - 0.5 * v(VDD,VSS)) / 0.09)
B1 VDD IREF_DCO I = 15u * v(wen) * tanh(max(v(VDD,IREF_DCO), 0) / 0.2)
B2 VDD IREF_BP I = 15u * v(wen) * tanh(max(v(VDD,IREF_BP), 0) / 0.2)
B3 VDD IREF_PD I = 15u * v(wen) * tanh(max(v(VDD,IREF_PD), 0) / 0.2)
B4 VDD IREF_DIV I = 15u * v(wen) * tanh(max(v(VDD,IREF_DIV), 0) / 0.2)
B5 VDD IREF_BUF I = 15u * v(wen) * tanh(max(v(VDD,IREF_BUF), 0) / 0.2)
B6 VDD IREF_REG I = 15u * v(wen) * tanh(max(v(VDD,IREF_REG), 0) / 0.2)
* the reference's own branches
BQ VDD VSS I = 80u * v(wen)
CW1 IREF_DCO VSS 5f
CW2 IREF_BP VSS 5f
CW3 IREF_PD VSS 5f
CW4 IREF_DIV VSS 5f
CW5 IREF_BUF VSS 5f
CW6 IREF_REG VSS 5f
.ends hawtc_bias
