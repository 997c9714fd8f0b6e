* bank_osc_coarse coarse bank steps on a test tank
* the fixed capacitor takes the bank at mid code to the tank budget, and a cubic
* negative conductance holds the amplitude near 0.9 V
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_coarse.sp
VDD vdd 0 {vdd}
VCT ct 0 1.3
L1 tp ct 0.75n
L2 tn ct 0.75n
RP tp tn 302
CFIX tp tn 1.154p
BNR tp tn I = -6.623e-3*v(tp,tn) + 5.451e-3*v(tp,tn)*v(tp,tn)*v(tp,tn)
IKICK tp tn PULSE(0 1m 0.1n 10p 10p 100p 1)
V5 cc5 0 PWL(0 0 273.2n 0 273.25n {vdd})
V4 cc4 0 PWL(0 0 198n 0 198.05n {vdd} 273.2n {vdd} 273.25n 0 310.8n 0 310.85n {vdd})
V3 cc3 0 PWL(0 0 160.4n 0 160.45n {vdd} 198n {vdd} 198.05n 0 235.6n 0 235.65n {vdd} 273.2n {vdd} 273.25n 0 310.8n 0 310.85n {vdd})
V2 cc2 0 PWL(0 0 122.8n 0 122.85n {vdd} 160.4n {vdd} 160.45n 0 235.6n 0 235.65n {vdd} 273.2n {vdd} 273.25n 0 310.8n 0 310.85n {vdd})
V1 cc1 0 PWL(0 0 85.2n 0 85.25n {vdd} 122.8n {vdd} 122.85n 0 235.6n 0 235.65n {vdd} 273.2n {vdd} 273.25n 0 310.8n 0 310.85n {vdd})
V0 cc0 0 PWL(0 0 47.6n 0 47.65n {vdd} 85.2n {vdd} 85.25n 0 235.6n 0 235.65n {vdd} 273.2n {vdd} 273.25n 0 310.8n 0 310.85n {vdd})
XB tp tn vdd 0 cc5 cc4 cc3 cc2 cc1 cc0 hawtc_dco_coarse
.options method=trap
.control
save tp tn
tran 1p 348.4n 0 6.25p
let vd = v(tp) - v(tn)
let fv = vector(9)
meas tran ta when vd=0 rise=1 from=20n
meas tran tb when vd=0 rise=65 from=20n
meas tran amp max vd from=20n to=45.6n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[0] = f
echo "coarse_f_code0_mhz = $&fm"
echo "coarse_amp_code0_v = $&amp"
meas tran ta when vd=0 rise=1 from=57.6n
meas tran tb when vd=0 rise=65 from=57.6n
meas tran amp max vd from=57.6n to=83.2n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[1] = f
echo "coarse_f_code1_mhz = $&fm"
echo "coarse_amp_code1_v = $&amp"
meas tran ta when vd=0 rise=1 from=95.2n
meas tran tb when vd=0 rise=65 from=95.2n
meas tran amp max vd from=95.2n to=120.8n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[2] = f
echo "coarse_f_code2_mhz = $&fm"
echo "coarse_amp_code2_v = $&amp"
meas tran ta when vd=0 rise=1 from=132.8n
meas tran tb when vd=0 rise=65 from=132.8n
meas tran amp max vd from=132.8n to=158.4n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[3] = f
echo "coarse_f_code4_mhz = $&fm"
echo "coarse_amp_code4_v = $&amp"
meas tran ta when vd=0 rise=1 from=170.4n
meas tran tb when vd=0 rise=65 from=170.4n
meas tran amp max vd from=170.4n to=196n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[4] = f
echo "coarse_f_code8_mhz = $&fm"
echo "coarse_amp_code8_v = $&amp"
meas tran ta when vd=0 rise=1 from=208n
meas tran tb when vd=0 rise=65 from=208n
meas tran amp max vd from=208n to=233.6n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[5] = f
echo "coarse_f_code16_mhz = $&fm"
echo "coarse_amp_code16_v = $&amp"
meas tran ta when vd=0 rise=1 from=245.6n
meas tran tb when vd=0 rise=65 from=245.6n
meas tran amp max vd from=245.6n to=271.2n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[6] = f
echo "coarse_f_code31_mhz = $&fm"
echo "coarse_amp_code31_v = $&amp"
meas tran ta when vd=0 rise=1 from=283.2n
meas tran tb when vd=0 rise=65 from=283.2n
meas tran amp max vd from=283.2n to=308.8n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[7] = f
echo "coarse_f_code32_mhz = $&fm"
echo "coarse_amp_code32_v = $&amp"
meas tran ta when vd=0 rise=1 from=320.8n
meas tran tb when vd=0 rise=65 from=320.8n
meas tran amp max vd from=320.8n to=346.4n
let f = 64/(tb - ta)
let fm = f/1e6
let fv[8] = f
echo "coarse_f_code63_mhz = $&fm"
echo "coarse_amp_code63_v = $&amp"
* bits from the frequencies
let cv = 1/((2*pi*fv)^2*1.5e-9)
let b0 = (cv[1]-cv[0])*1e15
let b1 = (cv[2]-cv[0])*1e15
let b2 = (cv[3]-cv[0])*1e15
let b3 = (cv[4]-cv[0])*1e15
let b4 = (cv[5]-cv[0])*1e15
let b5 = (cv[7]-cv[0])*1e15
let lsb = (cv[8]-cv[0])/63*1e15
let step = (fv[6]-fv[7])/1e6
echo "coarse_osc_bit0_ff = $&b0"
echo "coarse_osc_bit1_ff = $&b1"
echo "coarse_osc_bit2_ff = $&b2"
echo "coarse_osc_bit3_ff = $&b3"
echo "coarse_osc_bit4_ff = $&b4"
echo "coarse_osc_bit5_ff = $&b5"
echo "coarse_osc_lsb_ff = $&lsb"
echo "coarse_osc_step_31_32_mhz = $&step"
.endc
.end
