* HAWTC DCO core, pair currents against drain swing and tail voltage
.include @HEADER@
@INCLUDES@
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VEN en 0 {vdd}
@BIAS@

* held after the operating point
@HOLD@

* centre tap from the regulator, loaded with the dac's current
xreg vddd 0 en iref_reg vreg hawtc_tankreg
ILOAD vreg 0 0
VCT vct 0 1.2
xcore tp tn vct vddd 0 @TAILPORTS@ classb en iref_dco iref_bp hawtc_dco_core
@SOURCES@

* drains about the centre tap
VD vd 0 dc 0 ac 1
ETP tp vct vd 0 0.5
ETN tn vct vd 0 -0.5

* tail voltage
VT xcore.tail 0 @VTOP@

* gates as the coupling capacitors drive them. the drivers stay open through the
* .ac, which measures the coupling ratio with the gates as drawn
VK kc 0 0
BGP ngp 0 v = v(xcore.vbg) - v(kc) * v(vd) / 2
BGN ngn 0 v = v(xcore.vbg) + v(kc) * v(vd) / 2
RGP ngp xcore.gp 1e12
RGN ngn xcore.gn 1e12

.control
set filetype=ascii
save all @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
op
let idac = -i(etp) - i(etn) - i(vt)
echo "df_idac_op = $&idac"
alter iload dc = idac
op
let vctr = v(vreg)
echo "df_vct = $&vctr"
alter vct dc = vctr
@HOLDSET@

ac lin 1 @F0@ @F0@
let k = mag(v(xcore.gp)) / mag(v(tn) - v(vct))
echo "df_k = $&k"

alter vk dc = k
alter rgp = 1e-3
alter rgn = 1e-3
dc vd @VLO@ @VHI@ @VSTEP@ vt @TLO@ @THI@ @TSTEP@
let id1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let id2 = @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let it = i(vt)
let vtail = v(xcore.tail)
* bsim4 gives id as a magnitude once the drain falls below the tail, so the drain
* currents are read from the drain sources as well
let it1 = -i(etp)
let it2 = -i(etn)
wrdata @OUT@ vtail id1 id2 it it1 it2
let npts = length(vd)
echo "df_points = $&npts"
.endc
.end
