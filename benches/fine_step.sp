* fine_step fine bank step on a test tank
* the fixed capacitor takes the bank at mid code to the tank budget, and a cubic
* negative conductance holds the amplitude near 0.9 V
VDD vdd 0 {vdd}
VCT ct 0 1.3
L1 tp ct 0.75n
L2 tn ct 0.75n
RP tp tn 302
CFIX tp tn 1.625p
BNR tp tn I = -6.623e-3*v(tp,tn) + 5.451e-3*v(tp,tn)*v(tp,tn)*v(tp,tn)
IKICK tp tn PULSE(0 1m 0.1n 10p 10p 100p 1)
* codes 0 and 64, 37.6 ns each
VCF cf 0 PWL(0 0 47.6n 0 47.65n {vdd})
XB tp tn vdd 0 cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf
+ cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf cf hawtc_dco_fine
.options method=trap
.control
set num_threads=1
save tp tn
tran 1p 85.2n 0 6.25p
let vd = v(tp) - v(tn)
let fv = vector(2)
* 64 cycles from 10 ns into each window
meas tran ta when vd=0 rise=1 from=20n
meas tran tb when vd=0 rise=65 from=20n
let fv[0] = 64/(tb - ta)
meas tran ta when vd=0 rise=1 from=57.6n
meas tran tb when vd=0 rise=65 from=57.6n
let fv[1] = 64/(tb - ta)
meas tran amp max vd from=57.6n to=83.2n
* differential capacitance from each frequency, 1.5 nH across the tank
let cv = 1/((2*pi*fv)^2*1.5e-9)
let unit = (cv[1] - cv[0])/64*1e15
* the mean step at 3.2 GHz in this tank: df/f = -dC/2C
let step = unit*1e-15/(2*1/((2*pi*3.2e9)^2*1.5e-9))*3.2e9/1e3
let f0 = fv[0]/1e9
echo "fine_f_code0_ghz = $&f0"
echo "fine_amp_code64_v = $&amp"
echo "fine_unit_ff = $&unit"
echo "fine_unit_step_khz = $&step"
.endc
.end
