* dco_coil coil impedance at 3.2 GHz
.include @HEADER@
.include @ROOT@/circuits/hawtc_coil.sp
.param lcoil=1.5n
XL tp tn ct 0 hawtc_coil
VCT ct 0 1.3
* tuning capacitor, less the coil's own oxide capacitance
CT tp tn 1.632p
IAC 0 tp dc 0 ac 1
IACN 0 tn dc 0 ac -1
.control
ac lin 2001 2.8g 3.6g
let z = v(tp) - v(tn)
let zm = mag(z)
meas ac rp_ohm max zm
meas ac f_res when zm=rp_ohm
let fr = f_res/1e9
let q3db = rp_ohm/sqrt(2)
meas ac f_lo when zm=q3db rise=1
meas ac f_hi when zm=q3db fall=1
let q = f_res/(f_hi-f_lo)
let lq = 1e9*rp_ohm/(q*2*3.14159265*f_res)
echo "coil_rp_ohm = $&rp_ohm"
echo "coil_fres_ghz = $&fr"
echo "coil_q = $&q"
echo "coil_ldiff_nh = $&lq"
.endc
.end
