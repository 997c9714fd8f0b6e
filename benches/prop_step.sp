* prop_step proportional bank step at 3.2 GHz, small signal
* both tank nodes sit at the centre tap's 1.3 V with the code held, as in the
* oscillating tank. the step at 0.9 V of differential swing on a 1.5 nH test tank
* with a cubic negative conductance reads within 1 % of this one at the three corners
VDD vdd 0 {vdd}
VTP tp 0 DC 1.3 AC 0.5
VTN tn 0 DC 1.3 AC 0.5 180
VCP cp 0 0
XB tp tn vdd 0 cp cp cp cp cp cp cp cp cp cp cp cp cp cp cp cp
+ cp cp cp cp cp cp cp cp cp cp cp cp cp cp cp cp hawtc_dco_prop
.control
set num_threads=1
let vsup = @vdd[dc]
let cv = vector(2)

* codes 0 and 32
let k = 0
while k < 2
  if k = 1
    alter vcp dc = $&vsup
  end
  ac lin 1 3.2e9 3.2e9
  let y = (i(vtn) - i(vtp))/2
  * each ac opens its own plot, so the results are kept in const
  let const.cv[const.k] = imag(y)/(2*pi*3.2e9)
  setplot const
  let k = k + 1
end

* mean unit, and its step at 3.2 GHz in a 1.5 nH tank: df/f = -dC/2C
let c0 = cv[0]*1e15
let c32 = cv[1]*1e15
let unit = (cv[1] - cv[0])/32*1e15
let ctank = 1/((2*pi*3.2e9)^2*1.5e-9)
let step = unit*1e-15/(2*ctank)*3.2e9/1e3
echo "prop_c_code0_ff = $&c0"
echo "prop_c_code32_ff = $&c32"
echo "prop_unit_ff = $&unit"
echo "prop_unit_khz = $&step"
.endc
.end
