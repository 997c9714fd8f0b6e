* HAWTC DCO core, noise of the tail current with the tank nodes held at the centre tap
.include @HEADER@
@INCLUDES@
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@
VTP tp 0 @VCT@
VTN tn 0 @VCT@
VCT vct 0 @VCT@
xcore tp tn vct vddd 0 @TAILPORTS@ classb en iref_dco iref_bp hawtc_dco_core
@SOURCES@

* the tail current is the sum of the pair's drain currents
HSUM out 0 poly(2) VTP VTN 0 1 1
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k

.control
set filetype=ascii
noise v(out) VNIN dec 1 1e5 1e9 1
setplot noise1
write @OUT@
.endc
.end
