* coarse_step coarse bank step on a test tank
* the fixed capacitor takes the bank at mid code to the tank budget, and a cubic
* negative conductance holds the amplitude near 0.9 V
VDD vdd 0 {vdd}
VCT ct 0 1.3
L1 tp ct 0.75n
L2 tn ct 0.75n
RP tp tn 302
CFIX tp tn 1.154p
BNR tp tn I = -6.623e-3*v(tp,tn) + 5.451e-3*v(tp,tn)*v(tp,tn)*v(tp,tn)
IKICK tp tn PULSE(0 1m 0.1n 10p 10p 100p 1)
* codes 0, 31, 32, 63, one 37.6 ns window each
V5 cc5 0 PWL(0 0 85.2n 0 85.25n {vdd})
V4 cc4 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 122.8n 0 122.85n {vdd})
V3 cc3 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 122.8n 0 122.85n {vdd})
V2 cc2 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 122.8n 0 122.85n {vdd})
V1 cc1 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 122.8n 0 122.85n {vdd})
V0 cc0 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 122.8n 0 122.85n {vdd})
XB tp tn vdd 0 cc5 cc4 cc3 cc2 cc1 cc0 hawtc_dco_coarse
.options method=trap
.control
set num_threads=1
save tp tn
tran 1p 160.4n 0 6.25p
let vd = v(tp) - v(tn)
let fv = vector(4)
* 64 cycles from 10 ns into each window
meas tran ta when vd=0 rise=1 from=20n
meas tran tb when vd=0 rise=65 from=20n
let fv[0] = 64/(tb - ta)
meas tran ta when vd=0 rise=1 from=57.6n
meas tran tb when vd=0 rise=65 from=57.6n
let fv[1] = 64/(tb - ta)
meas tran ta when vd=0 rise=1 from=95.2n
meas tran tb when vd=0 rise=65 from=95.2n
let fv[2] = 64/(tb - ta)
meas tran ta when vd=0 rise=1 from=132.8n
meas tran tb when vd=0 rise=65 from=132.8n
let fv[3] = 64/(tb - ta)
meas tran amp max vd from=132.8n to=158.4n
* differential capacitance from each frequency, 1.5 nH across the tank
let cv = 1/((2*pi*fv)^2*1.5e-9)
let lsb = (cv[3] - cv[0])/63*1e15
let carry = ((cv[2] - cv[1])*1e15 - lsb)/lsb
let f0 = fv[0]/1e9
let f63 = fv[3]/1e9
echo "coarse_f_code0_ghz = $&f0"
echo "coarse_f_code63_ghz = $&f63"
echo "coarse_amp_code63_v = $&amp"
echo "coarse_lsb_ff = $&lsb"
echo "coarse_carry_31_32_lsb = $&carry"
.endc
.end
