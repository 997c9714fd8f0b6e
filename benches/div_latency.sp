* HAWTC divider bench: restart latency, division and power (HAWTC architecture,
* Benches; design review R3). An ideal 3.2 GHz tank signal (1.3 V common mode,
* @AMP@ V differential peak) drives hawtc_div2_cml, whose D2/D2B drive hawtc_div16.
* REF edges fall at multiples of 10 ns; the TP rising zero crossing coincides with
* them. RSTN rises (50 ps edge, mid-point at the release time) first on a REF edge
* at 10 ns, then in later slots at a REF edge plus a fraction of a D2 period, which
* stands for the other phases the DCO can have against REF at a release.
.include @HEADER@
@DIVCELLS@
.param fin=3.2e9 amp=@AMP@
VDD2 VDD2 0 {vdd}
VDD16 VDD16 0 {vdd}
VTP TP 0 sin(1.3 {amp/2} {fin} 0 0 0)
VTN TN 0 sin(1.3 {-amp/2} {fin} 0 0 0)
* the bias block's current, ideal (HAWTC interfaces, Bias)
IREF VDD2 IREF 15u
VRST RSTN 0 pwl(@RSTN_PWL@)
XD2 TP TN VDD2 0 IREF D2 D2B hawtc_div2_cml
XD16 D2 D2B VDD16 0 RSTN FB FBB hawtc_div16
.options method=trap
* 5 ps steps at most: 62 a DCO cycle
.tran 5p @TSTOP@ 0 5p
.control
run
wrdata @WRDATA@ v(RSTN) v(D2) v(FB) v(FBB) i(VDD2) i(VDD16) v(TP) i(VTP)
echo "sim_done = 1"
.endc
.end
