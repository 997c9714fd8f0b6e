* HAWTC peak detector, trip against the tank's amplitude and AT
.include @HEADER@
.include @ROOT@/circuits/hawtc_peakdet.sp
.include @ROOT@/benches/ref_driver.sp

VDD vdd 0 {vdd}
* REF, 100 MHz, through its driver (own supply, outside the detector's power)
VREF refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
* IREF_PD, ideal
IREF vdd iref 15u
* A (differential peak) and the AT bits
VAMP amp 0 PWL(@AMPPWL@)
VAT3 at3 0 PWL(@AT3PWL@)
VAT2 at2 0 PWL(@AT2PWL@)
VAT1 at1 0 PWL(@AT1PWL@)
VAT0 at0 0 PWL(@AT0PWL@)
* the tank, 3.2 GHz on a 1.3 V common mode, through 0 V probes
BTP tps 0 V = 1.3 + 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
BTN tns 0 V = 1.3 - 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
VITP tps tp 0
VITN tns tn 0
XPD tp tn vdd 0 ref at3 at2 at1 at0 iref ahi hawtc_peakdet
* the logic's flip-flop input on AHI
CIN ahi 0 2f

* trap; 6.25 ps (50 steps a tank cycle) so the sine's peaks are resolved
.options method=trap reltol=1e-4 minbreak=1e-15
.tran 6.25p @TSTOP@ 0 6.25p

.control
run
wrdata @OUT@ v(ref) v(ahi) v(amp) v(xpd.s) v(xpd.r) i(VITP) v(tp) v(xpd.gr)
let ivdd = -i(VDD)
meas tran iavg AVG ivdd from=10n to=@TSTOP@
let pwr = iavg * @VDD@ * 1e3
echo "pd_power_mw = $&pwr"
.endc
.end
