* HAWTC DCO, impulse sensitivity from small charge kicks and the REF edge's phase pattern
.include @HEADER@
@INCLUDES@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/benches/ref_driver.sp
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@
xdco tp tn vddd 0 @DCOPORTS@ classb en iref_dco iref_bp iref_reg hawtc_dco

* loop loads
xdiv tp tn vdd 0 iref_div d2 d2b hawtc_div2_cml
xbuf tp tn vdd 0 iref_buf ck ckb hawtc_clkbuf
CCK ck 0 100f
CCKB ckb 0 100f

* peak detector at AT = 8, clocked by REF through its driver
VREF refs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
xpd tp tn vdd 0 ref at3 at2 at1 at0 iref_pd ahi hawtc_peakdet

* codes
@SOURCES@

* start-up kick, about the tank's charge at its final amplitude
IKICK tp tn pulse(0 @START@ 0.1n 10p 10p 90p 1)

* charge kicks into tp out of tn, a bench stimulus
IISF tn tp pwl(@KICKS@)

.options method=trap klu
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
save v(tp) v(tn) v(ref) @PROBES@
run
let vd = v(tp) - v(tn)
wrdata @OUT@ vd v(ref) @PROBES@
echo "isf_tstop = @TSTOP@"
.endc
.end
