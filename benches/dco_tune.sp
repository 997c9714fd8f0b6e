* HAWTC DCO tuning deck (template; benches/hawtcbench/dco.py fills the generated
* parts). hawtc_dco with the loop's loads on its tank (design review R11): the CML
* divide-by-2, the clock buffer with 100 fF on CK and CKB, and the peak detector;
* bias from hawtc_bias when it exists, else ideal 15 uA sources (HAWTC block
* interfaces, Bias). Codes step by PWL inside one transient, one segment a code set;
* dco.py reads v(tp) - v(tn) from wrdata and measures each segment's mean frequency
* from its crossings after the segment's settling time.
.include @HEADER@
@INCLUDES@
.include @ROOT@/circuits/hawtc_dco.sp
VDD vdd 0 {vdd}
* the DCO's own supply, for its power (core and tank regulator)
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@
xdco tp tn vddd 0 @DCOPORTS@ classb en iref_dco iref_bp iref_reg hawtc_dco
xdiv tp tn vdd 0 iref_div d2 d2b hawtc_div2_cml
xbuf tp tn vdd 0 iref_buf ck ckb hawtc_clkbuf
CCK ck 0 100f
CCKB ckb 0 100f
* peak detector at its default target AT = 8 (0.90 V), clocked by a 100 MHz REF
VREF ref 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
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
run
let vd = v(tp) - v(tn)
wrdata @OUT@ vd @PROBES@
echo "dco_tstop = @TSTOP@"
.endc
.end
