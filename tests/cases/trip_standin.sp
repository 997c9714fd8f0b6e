* stand-ins for the trip deck's cells and kit devices: FB every 10 ns after RSTN, and
* a detector that trips when FB leads REF by trip_delay (trip_swap = 1 swaps its sense)

.model standin_n nmos level=1 vto=0.45 kp=300u cgso=0.3n cgdo=0.3n cj=1m
.model standin_p pmos level=1 vto=-0.45 kp=120u cgso=0.3n cgdo=0.3n cj=1m

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b standin_n w={w * 1u} l={l * 1u} ad={ad * 1p} as={as * 1p} pd={pd * 1u}
+ ps={ps * 1u}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b standin_p w={w * 1u} l={l * 1u} ad={ad * 1p} as={as * 1p} pd={pd * 1u}
+ ps={ps * 1u}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
RC CLK VGND 1meg
RQ Q VGND 1meg
.ends sky130_fd_sc_hd__dfrtp_1

.subckt hawtc_bias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG
R1 VDD IREF_DCO 100k
R2 VDD IREF_BP 100k
R3 VDD IREF_PD 100k
R4 VDD IREF_DIV 100k
R5 VDD IREF_BUF 100k
R6 VDD IREF_REG 100k
.ends hawtc_bias

.subckt hawtc_div2_cml TP TN VDD VSS IREF D2 D2B
RP TP VSS 10k
RN TN VSS 10k
RI IREF VSS 10k
R1 Q1 VSS 10k
R2 Q1B VSS 10k
R3 D2 VSS 10k
R4 D2B VSS 10k
.ends hawtc_div2_cml

.subckt hawtc_div16 D2 D2B VDD VSS RSTN FB FBB FBL
VFB FB VSS PULSE(0 {vdd} 13.1n 50p 50p 4.95n 10n)
VFBB FBB VSS PULSE({vdd} 0 13.1n 50p 50p 4.95n 10n)
RL FB FBL 1k
RR RSTN VSS 10k
.ends hawtc_div16

.subckt hawtc_bbpd REF FB FBB VDD VSS PD
CR REF VSS 10f
T1 FB VSS y VSS Z0=50 TD={trip_delay}
RT y VSS 50
By ys VSS V = {trip_swap} ? {vdd} - v(y) : v(y)
Aadc [REF ys] [dref dy] standin_adc
Aff dy dref NULL NULL dq dqb standin_dff
Adac [dq] [PD] standin_dac
.model standin_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-13
+ fall_delay=1e-13)
.model standin_dff d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13
+ rise_delay=1e-13 fall_delay=1e-13)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=50p t_fall=50p)
.ends hawtc_bbpd

.subckt hawtc_peakdet TP TN VDD VSS CLK AT3 AT2 AT1 AT0 IREF_PD AHI
RC CLK VSS 100k
RI IREF_PD VSS 10k
RA AHI VSS 10k
.ends hawtc_peakdet
