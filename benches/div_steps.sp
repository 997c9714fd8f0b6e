* HAWTC divider bench: division over stepped input frequency, amplitude and bias
* current. The tank signal (1.3 V common mode) takes its phase from an integrator,
* so its frequency steps without a phase jump; frequency (Hz), differential peak
* amplitude (V) and IREF_DIV (A) follow PWLs through the steps of the run
* (@STEPS@). RSTN is released at 1 ns. The divider bench's script counts every
* stage's edges per step against the input cycles.
.include @HEADER@
@DIVCELLS@
VDD2 VDD2 0 {vdd}
VDD16 VDD16 0 {vdd}
* phase in cycles: 1 F integrates a current of f amperes
IF 0 PH pwl(@FREQ_PWL@)
CPH PH 0 1
RPH PH 0 1e15
VAMP AMP 0 pwl(@AMP_PWL@)
BTP TP 0 V = 1.3 + V(AMP)/2*sin(2*pi*V(PH))
BTN TN 0 V = 1.3 - V(AMP)/2*sin(2*pi*V(PH))
* the bias block's current, stepped over its 10 to 20 uA range
IREF VDD2 IREF pwl(@IREF_PWL@)
VRST RSTN 0 pwl(0 0 0.975n 0 1.025n {vdd})
XD2 TP TN VDD2 0 IREF D2 D2B hawtc_div2_cml
XD16 D2 D2B VDD16 0 RSTN FB FBB hawtc_div16
.ic v(PH)=0
.options method=trap
* 2.5 ps steps at most: 48 a cycle at 8.4 GHz, 138 at 2.9 GHz
.tran 2.5p @TSTOP@ 0 2.5p
.control
run
wrdata @WRDATA@ v(PH) v(D2) v(XD16.C0) v(XD16.Q1) v(FB)
echo "sim_done = 1"
.endc
.end
