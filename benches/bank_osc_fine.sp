* bank_osc_fine fine bank step on a test tank
* the fixed capacitor takes the bank at mid code to the tank budget, and a cubic
* negative conductance holds the amplitude near 0.9 V
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_fine.sp
VDD vdd 0 {vdd}
VCT ct 0 1.3
L1 tp ct 0.75n
L2 tn ct 0.75n
RP tp tn 302
CFIX tp tn 1.625p
BNR tp tn I = -6.623e-3*v(tp,tn) + 5.451e-3*v(tp,tn)*v(tp,tn)*v(tp,tn)
IKICK tp tn PULSE(0 1m 0.1n 10p 10p 100p 1)
V63 cf63 0 PWL(0 0 160.4n 0 160.45n {vdd})
V62 cf62 0 PWL(0 0 160.4n 0 160.45n {vdd})
V61 cf61 0 PWL(0 0 160.4n 0 160.45n {vdd})
V60 cf60 0 PWL(0 0 160.4n 0 160.45n {vdd})
V59 cf59 0 PWL(0 0 160.4n 0 160.45n {vdd})
V58 cf58 0 PWL(0 0 160.4n 0 160.45n {vdd})
V57 cf57 0 PWL(0 0 160.4n 0 160.45n {vdd})
V56 cf56 0 PWL(0 0 160.4n 0 160.45n {vdd})
V55 cf55 0 PWL(0 0 160.4n 0 160.45n {vdd})
V54 cf54 0 PWL(0 0 160.4n 0 160.45n {vdd})
V53 cf53 0 PWL(0 0 160.4n 0 160.45n {vdd})
V52 cf52 0 PWL(0 0 160.4n 0 160.45n {vdd})
V51 cf51 0 PWL(0 0 160.4n 0 160.45n {vdd})
V50 cf50 0 PWL(0 0 160.4n 0 160.45n {vdd})
V49 cf49 0 PWL(0 0 160.4n 0 160.45n {vdd})
V48 cf48 0 PWL(0 0 160.4n 0 160.45n {vdd})
V47 cf47 0 PWL(0 0 160.4n 0 160.45n {vdd})
V46 cf46 0 PWL(0 0 160.4n 0 160.45n {vdd})
V45 cf45 0 PWL(0 0 160.4n 0 160.45n {vdd})
V44 cf44 0 PWL(0 0 160.4n 0 160.45n {vdd})
V43 cf43 0 PWL(0 0 160.4n 0 160.45n {vdd})
V42 cf42 0 PWL(0 0 160.4n 0 160.45n {vdd})
V41 cf41 0 PWL(0 0 160.4n 0 160.45n {vdd})
V40 cf40 0 PWL(0 0 160.4n 0 160.45n {vdd})
V39 cf39 0 PWL(0 0 160.4n 0 160.45n {vdd})
V38 cf38 0 PWL(0 0 160.4n 0 160.45n {vdd})
V37 cf37 0 PWL(0 0 160.4n 0 160.45n {vdd})
V36 cf36 0 PWL(0 0 160.4n 0 160.45n {vdd})
V35 cf35 0 PWL(0 0 160.4n 0 160.45n {vdd})
V34 cf34 0 PWL(0 0 160.4n 0 160.45n {vdd})
V33 cf33 0 PWL(0 0 160.4n 0 160.45n {vdd})
V32 cf32 0 PWL(0 0 122.8n 0 122.85n {vdd})
V31 cf31 0 PWL(0 0 85.2n 0 85.25n {vdd})
V30 cf30 0 PWL(0 0 47.6n 0 47.65n {vdd})
V29 cf29 0 PWL(0 0 47.6n 0 47.65n {vdd})
V28 cf28 0 PWL(0 0 47.6n 0 47.65n {vdd})
V27 cf27 0 PWL(0 0 47.6n 0 47.65n {vdd})
V26 cf26 0 PWL(0 0 47.6n 0 47.65n {vdd})
V25 cf25 0 PWL(0 0 47.6n 0 47.65n {vdd})
V24 cf24 0 PWL(0 0 47.6n 0 47.65n {vdd})
V23 cf23 0 PWL(0 0 47.6n 0 47.65n {vdd})
V22 cf22 0 PWL(0 0 47.6n 0 47.65n {vdd})
V21 cf21 0 PWL(0 0 47.6n 0 47.65n {vdd})
V20 cf20 0 PWL(0 0 47.6n 0 47.65n {vdd})
V19 cf19 0 PWL(0 0 47.6n 0 47.65n {vdd})
V18 cf18 0 PWL(0 0 47.6n 0 47.65n {vdd})
V17 cf17 0 PWL(0 0 47.6n 0 47.65n {vdd})
V16 cf16 0 PWL(0 0 47.6n 0 47.65n {vdd})
V15 cf15 0 PWL(0 0 47.6n 0 47.65n {vdd})
V14 cf14 0 PWL(0 0 47.6n 0 47.65n {vdd})
V13 cf13 0 PWL(0 0 47.6n 0 47.65n {vdd})
V12 cf12 0 PWL(0 0 47.6n 0 47.65n {vdd})
V11 cf11 0 PWL(0 0 47.6n 0 47.65n {vdd})
V10 cf10 0 PWL(0 0 47.6n 0 47.65n {vdd})
V9 cf9 0 PWL(0 0 47.6n 0 47.65n {vdd})
V8 cf8 0 PWL(0 0 47.6n 0 47.65n {vdd})
V7 cf7 0 PWL(0 0 47.6n 0 47.65n {vdd})
V6 cf6 0 PWL(0 0 47.6n 0 47.65n {vdd})
V5 cf5 0 PWL(0 0 47.6n 0 47.65n {vdd})
V4 cf4 0 PWL(0 0 47.6n 0 47.65n {vdd})
V3 cf3 0 PWL(0 0 47.6n 0 47.65n {vdd})
V2 cf2 0 PWL(0 0 47.6n 0 47.65n {vdd})
V1 cf1 0 PWL(0 0 47.6n 0 47.65n {vdd})
V0 cf0 0 PWL(0 0 47.6n 0 47.65n {vdd})
XB tp tn vdd 0 cf63 cf62 cf61 cf60 cf59 cf58 cf57 cf56 cf55 cf54 cf53 cf52 cf51 cf50 cf49 cf48 cf47 cf46 cf45 cf44 cf43 cf42 cf41 cf40 cf39 cf38 cf37 cf36 cf35 cf34 cf33 cf32 cf31 cf30 cf29 cf28 cf27 cf26 cf25 cf24 cf23 cf22 cf21 cf20 cf19 cf18 cf17 cf16 cf15 cf14 cf13 cf12 cf11 cf10 cf9 cf8 cf7 cf6 cf5 cf4 cf3 cf2 cf1 cf0 hawtc_dco_fine
.options method=trap
.control
save tp tn
tran 1p 198n 0 6.25p
let vd = v(tp) - v(tn)
let fv = vector(5)
meas tran ta when vd=0 rise=1 from=20n
meas tran tb when vd=0 rise=65 from=20n
meas tran amp max vd from=20n to=45.6n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[0] = f
echo "fine_f_code0_mhz = $&fm"
echo "fine_amp_code0_v = $&amp"
meas tran ta when vd=0 rise=1 from=57.6n
meas tran tb when vd=0 rise=65 from=57.6n
meas tran amp max vd from=57.6n to=83.2n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[1] = f
echo "fine_f_code31_mhz = $&fm"
echo "fine_amp_code31_v = $&amp"
meas tran ta when vd=0 rise=1 from=95.2n
meas tran tb when vd=0 rise=65 from=95.2n
meas tran amp max vd from=95.2n to=120.8n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[2] = f
echo "fine_f_code32_mhz = $&fm"
echo "fine_amp_code32_v = $&amp"
meas tran ta when vd=0 rise=1 from=132.8n
meas tran tb when vd=0 rise=65 from=132.8n
meas tran amp max vd from=132.8n to=158.4n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[3] = f
echo "fine_f_code33_mhz = $&fm"
echo "fine_amp_code33_v = $&amp"
meas tran ta when vd=0 rise=1 from=170.4n
meas tran tb when vd=0 rise=65 from=170.4n
meas tran amp max vd from=170.4n to=196n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[4] = f
echo "fine_f_code64_mhz = $&fm"
echo "fine_amp_code64_v = $&amp"
* steps scaled to 3.2 GHz
* a step scales as f^3 at fixed dC, since df/f = -dC/2C
let avg = (fv[0]-fv[4])/64/1e3*(3.2e9/fv[2])^3
let s31 = (fv[1]-fv[2])/1e3*(3.2e9/fv[2])^3
let s32 = (fv[2]-fv[3])/1e3*(3.2e9/fv[2])^3
echo "fine_osc_step_khz = $&avg"
echo "fine_osc_step_31_32_khz = $&s31"
echo "fine_osc_step_32_33_khz = $&s32"
.endc
.end
