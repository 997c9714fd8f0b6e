* div_steps divider over stepped frequency, amplitude and bias (@STEPS@)
.include @HEADER@
@DIVCELLS@
VDD2 VDD2 0 {vdd}
VDD16 VDD16 0 {vdd}

* tank phase
* 1 F integrates a current of f amperes into cycles, so the frequency steps
* without a phase jump
IF 0 PH pwl(@FREQ_PWL@)
CPH PH 0 1
RPH PH 0 1e15
VAMP AMP 0 pwl(@AMP_PWL@)
BTP TP 0 V = 1.3 + V(AMP)/2*sin(2*pi*V(PH))
BTN TN 0 V = 1.3 - V(AMP)/2*sin(2*pi*V(PH))
* bias current over its range
IREF VDD2 IREF pwl(@IREF_PWL@)
VRST RSTN 0 pwl(0 0 0.975n 0 1.025n {vdd})

XD2 TP TN VDD2 0 IREF D2 D2B hawtc_div2_cml
XD16 D2 D2B VDD16 0 RSTN FB FBB FBL hawtc_div16
* the logic's load on FBL
CFBL FBL 0 35f

* master latch decided at the start
* the simulator keeps the divider's balanced operating point, which mismatch and
* noise leave at once in silicon
.ic v(PH)=0 v(XD2.Q1)={vdd} v(XD2.Q1B)={vdd-0.4}

.options method=trap
* at least 50 steps a cycle at the run's highest frequency
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
save v(PH) v(D2) v(XD16.C0) v(XD16.Q1) v(FB)
run
wrdata @WRDATA@ v(PH) v(D2) v(XD16.C0) v(XD16.Q1) v(FB)
echo "sim_done = 1"
.endc
.end
