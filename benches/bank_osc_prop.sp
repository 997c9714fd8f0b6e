* bank_osc_prop proportional bank unit on a test tank
* the fixed capacitor takes the bank at mid code to the tank budget, and a cubic
* negative conductance holds the amplitude near 0.9 V
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_prop.sp
VDD vdd 0 {vdd}
VCT ct 0 1.3
L1 tp ct 0.75n
L2 tn ct 0.75n
RP tp tn 302
CFIX tp tn 1.632p
BNR tp tn I = -6.623e-3*v(tp,tn) + 5.451e-3*v(tp,tn)*v(tp,tn)*v(tp,tn)
IKICK tp tn PULSE(0 1m 0.1n 10p 10p 100p 1)
V31 cp31 0 PWL(0 0 136.4n 0 136.45n {vdd})
V30 cp30 0 PWL(0 0 136.4n 0 136.45n {vdd})
V29 cp29 0 PWL(0 0 136.4n 0 136.45n {vdd})
V28 cp28 0 PWL(0 0 136.4n 0 136.45n {vdd})
V27 cp27 0 PWL(0 0 136.4n 0 136.45n {vdd})
V26 cp26 0 PWL(0 0 136.4n 0 136.45n {vdd})
V25 cp25 0 PWL(0 0 136.4n 0 136.45n {vdd})
V24 cp24 0 PWL(0 0 136.4n 0 136.45n {vdd})
V23 cp23 0 PWL(0 0 136.4n 0 136.45n {vdd})
V22 cp22 0 PWL(0 0 136.4n 0 136.45n {vdd})
V21 cp21 0 PWL(0 0 136.4n 0 136.45n {vdd})
V20 cp20 0 PWL(0 0 136.4n 0 136.45n {vdd})
V19 cp19 0 PWL(0 0 136.4n 0 136.45n {vdd})
V18 cp18 0 PWL(0 0 136.4n 0 136.45n {vdd})
V17 cp17 0 PWL(0 0 136.4n 0 136.45n {vdd})
V16 cp16 0 PWL(0 0 136.4n 0 136.45n {vdd})
V15 cp15 0 PWL(0 0 73.2n 0 73.25n {vdd})
V14 cp14 0 PWL(0 0 73.2n 0 73.25n {vdd})
V13 cp13 0 PWL(0 0 73.2n 0 73.25n {vdd})
V12 cp12 0 PWL(0 0 73.2n 0 73.25n {vdd})
V11 cp11 0 PWL(0 0 73.2n 0 73.25n {vdd})
V10 cp10 0 PWL(0 0 73.2n 0 73.25n {vdd})
V9 cp9 0 PWL(0 0 73.2n 0 73.25n {vdd})
V8 cp8 0 PWL(0 0 73.2n 0 73.25n {vdd})
V7 cp7 0 PWL(0 0 73.2n 0 73.25n {vdd})
V6 cp6 0 PWL(0 0 73.2n 0 73.25n {vdd})
V5 cp5 0 PWL(0 0 73.2n 0 73.25n {vdd})
V4 cp4 0 PWL(0 0 73.2n 0 73.25n {vdd})
V3 cp3 0 PWL(0 0 73.2n 0 73.25n {vdd})
V2 cp2 0 PWL(0 0 73.2n 0 73.25n {vdd})
V1 cp1 0 PWL(0 0 73.2n 0 73.25n {vdd})
V0 cp0 0 PWL(0 0 73.2n 0 73.25n {vdd})
XB tp tn vdd 0 cp31 cp30 cp29 cp28 cp27 cp26 cp25 cp24 cp23 cp22 cp21 cp20 cp19 cp18 cp17 cp16 cp15 cp14 cp13 cp12 cp11 cp10 cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 hawtc_dco_prop
.options method=trap
.control
save tp tn
tran 1p 199.6n 0 6.25p
let vd = v(tp) - v(tn)
let fv = vector(3)
meas tran ta when vd=0 rise=1 from=20n
meas tran tb when vd=0 rise=129 from=20n
meas tran amp max vd from=20n to=71.2n
let f = 128/(tb - ta)
let fm = f/1e6
let fv[0] = f
echo "prop_f_code0_mhz = $&fm"
echo "prop_amp_code0_v = $&amp"
meas tran ta when vd=0 rise=1 from=83.2n
meas tran tb when vd=0 rise=129 from=83.2n
meas tran amp max vd from=83.2n to=134.4n
let f = 128/(tb - ta)
let fm = f/1e6
let fv[1] = f
echo "prop_f_code16_mhz = $&fm"
echo "prop_amp_code16_v = $&amp"
meas tran ta when vd=0 rise=1 from=146.4n
meas tran tb when vd=0 rise=129 from=146.4n
meas tran amp max vd from=146.4n to=197.6n
let f = 128/(tb - ta)
let fm = f/1e6
let fv[2] = f
echo "prop_f_code32_mhz = $&fm"
echo "prop_amp_code32_v = $&amp"
* unit scaled to 3.2 GHz
let unit = (fv[0]-fv[2])/32/1e3*(3.2e9/fv[1])^3
let lo = (fv[0]-fv[1])/16/1e3*(3.2e9/fv[1])^3
let hi = (fv[1]-fv[2])/16/1e3*(3.2e9/fv[1])^3
echo "prop_osc_unit_khz = $&unit"
echo "prop_osc_unit_lower_half_khz = $&lo"
echo "prop_osc_unit_upper_half_khz = $&hi"
.endc
.end
