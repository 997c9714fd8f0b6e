* stand-ins for the pdmm deck's cells and kit devices, with a known trip

.param vdd=1.8
.temp 27

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 mult=1
R1 d s 100k
.ends sky130_fd_pr__nfet_01v8

.subckt hawtc_bias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG
I1 VDD IREF_DCO 15u
I2 VDD IREF_BP 15u
I3 VDD IREF_PD 15u
I4 VDD IREF_DIV 15u
I5 VDD IREF_BUF 15u
I6 VDD IREF_REG 15u
.ends hawtc_bias

* the tank's envelope from the sine and the sine a quarter period late (a matched
* line); q latches on CLK's rising
* edge whether the envelope is above pd_trip (pd_sign = -1 swaps it), AHI retimes q
* on the falling edge (pd_ahi_stuck = 1 holds it low); q's high level is pd_qhigh
.subckt hawtc_peakdet TP TN VDD VSS CLK AT[3] AT[2] AT[1] AT[0] IREF_PD AHI
RL IREF_PD VSS 40k
Bx x VSS V = v(TP, TN)
T1 x VSS y VSS Z0=50 TD=78.125p
RT y VSS 50
Benv env VSS V = sqrt(v(x) ^ 2 + v(y) ^ 2)
Bcmp cmp VSS V = ({pd_sign} * (v(env) - {pd_trip}) > 0) ? 1 : 0
Acmp [cmp] [dcmp] adc_half
Aclk [CLK] [dclk] adc_clk
Ainv dclk dclkb inverter
Aq dcmp dclk null null dq dqb flop
Ahi dq dclkb null null dahi dahib flop
Adq [dq] [q] dac_q
Adh [dahi] [ahiraw] dac_vdd
Bahi AHI VSS V = ({pd_ahi_stuck} > 0) ? 0 : v(ahiraw)
.model adc_half adc_bridge(in_low=0.5 in_high=0.5)
.model adc_clk adc_bridge(in_low=0.9 in_high=0.9)
.model inverter d_inverter(rise_delay=1e-11 fall_delay=1e-11)
.model flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11
+ rise_delay=1e-11 fall_delay=1e-11)
.model dac_q dac_bridge(out_low=0 out_high={pd_qhigh} t_rise=1e-11 t_fall=1e-11)
.model dac_vdd dac_bridge(out_low=0 out_high=1.8 t_rise=1e-11 t_fall=1e-11)
.ends hawtc_peakdet

.subckt bench_ref_driver IN OUT VDD VSS
R1 IN OUT 50
C1 OUT VSS 30f
.ends bench_ref_driver
