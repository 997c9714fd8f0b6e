* peakdet_supply target tap offset against supply
.include @HEADER@
.include @CELLS@

.subckt bench_iref_load L
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XL L L 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref_load

* detector and bias on one supply
VDD vdd 0 {vdd}
XB vdd 0 vdd idco ibp iref idiv ibuf ireg hawtc_bias
XL1 idco bench_iref_load
XL2 ibp bench_iref_load
XL3 idiv bench_iref_load
XL4 ibuf bench_iref_load
XL5 ireg bench_iref_load
* AT = 8, tank at rest
VTP tp 0 1.3
VTN tn 0 1.3
XPD tp tn vdd 0 0 vdd 0 0 0 iref ahi hawtc_peakdet

.control
op
let offset = v(xpd.gr) - v(xpd.vb)
echo "pd_tap8_offset_v = $&offset"
* a plot's vectors are not seen from the next one, so carry the value in a variable
set atcorner = $&offset
alter VDD dc = 1.8
op
let nominal = v(xpd.gr) - v(xpd.vb)
let term = ($atcorner / nominal - 1) * 100
echo "pd_supply_term_pct = $&term"
.endc
.end
