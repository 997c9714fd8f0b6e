* bbpd_sweep detector trip against FB's offset
.include @HEADER@
.include @ROOT@/circuits/hawtc_bbpd.sp
.include @ROOT@/benches/ref_driver.sp

VDD vdd 0 {vdd}
* REF through its driver, on its own supply
VREF refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
* one FB edge a REF cycle at its own offset
VFB fb 0 PWL(@FBPWL@)
VFBB fbb 0 PWL(@FBBPWL@)
XBBPD ref fb fbb vdd 0 pd hawtc_bbpd
* logic input load
CIN pd 0 2f

* PWL breakpoints a few fs apart otherwise stall the step control
.options method=trap reltol=1e-4 minbreak=1e-15
.tran @TMAX@ @TSTOP@ 0 @TMAX@

.control
save v(ref) v(fb) v(fbb) v(xbbpd.om) v(xbbpd.op) v(xbbpd.q) v(pd) i(VDD)
run
wrdata @OUT@ v(ref) v(fb) v(fbb) v(xbbpd.om) v(xbbpd.op) v(xbbpd.q) v(pd)
let ivdd = -i(VDD)
meas tran iavg AVG ivdd from=10n to=@TSTOP@
let pwr = iavg * @VDD@ * 1e3
echo "bbpd_power_mw = $&pwr"
.endc
.end
