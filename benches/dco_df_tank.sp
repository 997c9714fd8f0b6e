* HAWTC DCO tank, differential impedance near resonance with the tail off
.include @HEADER@
@INCLUDES@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/benches/ref_driver.sp
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@
xdco tp tn vddd 0 @DCOPORTS@ classb en iref_dco iref_bp iref_reg hawtc_dco

* loop loads, REF held low
xdiv tp tn vdd 0 iref_div d2 d2b hawtc_div2_cml
xbuf tp tn vdd 0 iref_buf ck ckb hawtc_clkbuf
CCK ck 0 100f
CCKB ckb 0 100f
VREF refs 0 0
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
xpd tp tn vdd 0 ref at3 at2 at1 at0 iref_pd ahi hawtc_peakdet

* codes, tail off: the pair does not conduct
@SOURCES@

* test current into tp out of tn
IIN tn tp dc 0 ac 1

.control
set filetype=ascii
ac lin @NF@ @FLO@ @FHI@
let z = v(tp) - v(tn)
let zr = real(z)
let zi = imag(z)
wrdata @OUT@ zr zi
let npts = length(zr)
echo "tank_points = $&npts"
.endc
.end
