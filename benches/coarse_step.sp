* coarse_step coarse bank step at 3.2 GHz, small signal
* both tank nodes sit at the centre tap's 1.3 V with the code held, so every off
* unit's bottom plates rest at their bias as in the oscillating tank
VDD vdd 0 {vdd}
VTP tp 0 DC 1.3 AC 0.5
VTN tn 0 DC 1.3 AC 0.5 180
V5 cc5 0 0
V4 cc4 0 0
V3 cc3 0 0
V2 cc2 0 0
V1 cc1 0 0
V0 cc0 0 0
XB tp tn vdd 0 cc5 cc4 cc3 cc2 cc1 cc0 hawtc_dco_coarse
.control
set num_threads=1
let vsup = @vdd[dc]
let cv = vector(4)
let gv = vector(4)

* codes 0, 31, 32, 63
let k = 0
while k < 4
  if k = 1
    alter v4 dc = $&vsup
    alter v3 dc = $&vsup
    alter v2 dc = $&vsup
    alter v1 dc = $&vsup
    alter v0 dc = $&vsup
  end
  if k = 2
    alter v5 dc = $&vsup
    alter v4 dc = 0
    alter v3 dc = 0
    alter v2 dc = 0
    alter v1 dc = 0
    alter v0 dc = 0
  end
  if k = 3
    alter v4 dc = $&vsup
    alter v3 dc = $&vsup
    alter v2 dc = $&vsup
    alter v1 dc = $&vsup
    alter v0 dc = $&vsup
  end
  ac lin 1 3.2e9 3.2e9
  let y = (i(vtn) - i(vtp))/2
  * each ac opens its own plot, so the results are kept in const
  let const.cv[const.k] = imag(y)/(2*pi*3.2e9)
  let const.gv[const.k] = real(y)
  setplot const
  let k = k + 1
end

* differential capacitance and parallel resistance
let lsb = (cv[3] - cv[0])/63*1e15
let carry = ((cv[2] - cv[1])*1e15 - lsb)/lsb
let c0 = cv[0]*1e15
let c63 = cv[3]*1e15
let rp0 = 1/gv[0]
let rp63 = 1/gv[3]
echo "coarse_c_code0_ff = $&c0"
echo "coarse_c_code63_ff = $&c63"
echo "coarse_rp_code0_ohm = $&rp0"
echo "coarse_rp_code63_ohm = $&rp63"
echo "coarse_lsb_ff = $&lsb"
echo "coarse_carry_31_32_lsb = $&carry"
.endc
.end
