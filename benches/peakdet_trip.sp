* peakdet_trip detector trip against amplitude and AT
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/ref_driver.sp

* mirror loads on the unused bias outputs
.subckt bench_iref_load L
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XL L L 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref_load

VDD vdd 0 {vdd}
* REF through its driver, on its own supply
VREF refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
* bias block on its own supply
* the target takes part of its step from this current
VDDB vddb 0 {vdd}
XB vddb 0 vddb idco ibp iref idiv ibuf ireg hawtc_bias
XL1 idco bench_iref_load
XL2 ibp bench_iref_load
XL3 idiv bench_iref_load
XL4 ibuf bench_iref_load
XL5 ireg bench_iref_load
* amplitude and AT bits
VAMP amp 0 PWL(@AMPPWL@)
VAT3 at3 0 PWL(@AT3PWL@)
VAT2 at2 0 PWL(@AT2PWL@)
VAT1 at1 0 PWL(@AT1PWL@)
VAT0 at0 0 PWL(@AT0PWL@)
* tank through current probes
BTP tps 0 V = 1.3 + 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
BTN tns 0 V = 1.3 - 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
VITP tps tp 0
VITN tns tn 0
XPD tp tn vdd 0 ref at3 at2 at1 at0 iref ahi hawtc_peakdet
* logic input load
CIN ahi 0 2f

* 50 steps a tank cycle resolve the sine's peaks
.options method=trap reltol=1e-4 minbreak=1e-15
.tran 6.25p @TSTOP@ 0 6.25p

.control
save v(ref) v(ahi) v(amp) v(xpd.s) v(xpd.r) i(VITP) v(tp) v(xpd.gr) i(VDD)
run
wrdata @OUT@ v(ref) v(ahi) v(amp) v(xpd.s) v(xpd.r) i(VITP) v(tp) v(xpd.gr)
let ivdd = -i(VDD)
meas tran iavg AVG ivdd from=10n to=@TSTOP@
let pwr = iavg * @VDD@ * 1e3
echo "pd_power_mw = $&pwr"
.endc
.end
