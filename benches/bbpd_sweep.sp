* HAWTC BBPD bench: one FB rising edge per REF cycle, each at its own offset from
* REF's rising edge (FB and FBB complementary, 50 ps linear edges, 0 to VDD), REF
* 100 MHz with 50 ps edges (HAWTC block interfaces, Levels and polarities).
* The PWL lists and the run length come from detectors.py (bbpd_run).
.include @HEADER@
.include @ROOT@/circuits/hawtc_bbpd.sp

VDD vdd 0 {vdd}
* REF: 50 % crossing of the rising edge i at 5.025 ns + i * 10 ns
VREF ref 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VFB fb 0 PWL(@FBPWL@)
VFBB fbb 0 PWL(@FBBPWL@)
XBBPD ref fb fbb vdd 0 pd hawtc_bbpd
* the logic's flip-flop input on PD
CIN pd 0 2f

* minbreak: PWL breakpoints a few fs apart otherwise stall the step control
.options method=trap reltol=1e-4 minbreak=1e-15
.tran @TMAX@ @TSTOP@ 0 @TMAX@

.control
run
wrdata @OUT@ v(ref) v(fb) v(fbb) v(xbbpd.om) v(xbbpd.op) v(xbbpd.q) v(pd)
let ivdd = -i(VDD)
meas tran iavg AVG ivdd from=10n to=@TSTOP@
let pwr = iavg * @VDD@ * 1e3
echo "bbpd_power_mw = $&pwr"
.endc
.end
