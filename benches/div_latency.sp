* div_latency divider restart latency
.include @HEADER@
@DIVCELLS@
.param fin=3.2e9 amp=@AMP@
VDD2 VDD2 0 {vdd}
VDD16 VDD16 0 {vdd}

* tank zero crossings on the REF edges
VTP TP 0 sin(1.3 {amp/2} {fin} 0 0 0)
VTN TN 0 sin(1.3 {-amp/2} {fin} 0 0 0)
* bias current
IREF VDD2 IREF 15u
* release
* each release sits a fraction of a D2 period after a REF edge, as the dco's phase
* against REF may at any release
VRST RSTN 0 pwl(@RSTN_PWL@)

XD2 TP TN VDD2 0 IREF D2 D2B hawtc_div2_cml
XD16 D2 D2B VDD16 0 RSTN FB FBB FBL hawtc_div16
* the logic's load on FBL
CFBL FBL 0 35f

* master latch decided at the start
* the simulator keeps the divider's balanced operating point, which mismatch and
* noise leave at once in silicon
.ic v(XD2.Q1)={vdd} v(XD2.Q1B)={vdd-0.4}

.options method=trap
* 62 steps a tank cycle
.tran 5p @TSTOP@ 0 5p
.control
save v(RSTN) v(D2) v(FB) v(FBB) i(VDD2) i(VDD16) v(TP) i(VTP)
run
wrdata @WRDATA@ v(RSTN) v(D2) v(FB) v(FBB) i(VDD2) i(VDD16) v(TP) i(VTP)
echo "sim_done = 1"
.endc
.end
