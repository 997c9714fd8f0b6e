* HAWTC DCO, frequency and amplitude over codes stepped in one transient
.include @HEADER@
@INCLUDES@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/benches/ref_driver.sp
VDD vdd 0 {vdd}
* the DCO's own supply, for its power (core and tank regulator)
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@
xdco tp tn vddd 0 @DCOPORTS@ classb en iref_dco iref_bp iref_reg hawtc_dco
* the loop's loads on the tank: divide-by-2, clock buffer, peak detector
xdiv tp tn vdd 0 iref_div d2 d2b hawtc_div2_cml
xbuf tp tn vdd 0 iref_buf ck ckb hawtc_clkbuf
CCK ck 0 100f
CCKB ckb 0 100f
* master latch decided at the start
* a simulator keeps the divider's balanced operating point, which mismatch and noise
* leave at once in silicon
.ic v(xdiv.q1)=@Q1@ v(xdiv.q1b)=@Q1B@
* peak detector at its default target AT = 8 (0.90 V), clocked by REF at 100 MHz
* through its driver (own supply)
VREF refs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
xpd tp tn vdd 0 ref at3 at2 at1 at0 iref_pd ahi hawtc_peakdet
* codes, 50 ps edges at segment boundaries
@SOURCES@
* start-up kick: 1 mA for 100 ps across the tank
IKICK tp tn pulse(0 1m 0.2n 10p 10p 100p 1)
.options method=trap klu
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
@SAVES@
run
let vd = v(tp) - v(tn)
wrdata @OUT@ vd @PROBES@
echo "dco_tstop = @TSTOP@"
.endc
.end
