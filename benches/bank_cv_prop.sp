* bank_cv_prop proportional bank capacitance against code
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_prop.sp
.param f0=3.2e9 tw=5n
VDD vdd 0 {vdd}
VTP tp 0 SIN(1.3 0.45 {f0})
VTN tn 0 SIN(1.3 -0.45 {f0})
* unit k turns on at (k+1) tw
V0 cp0 0 PULSE(0 {vdd} {1*tw} 50p 50p 1 2)
V1 cp1 0 PULSE(0 {vdd} {2*tw} 50p 50p 1 2)
V2 cp2 0 PULSE(0 {vdd} {3*tw} 50p 50p 1 2)
V3 cp3 0 PULSE(0 {vdd} {4*tw} 50p 50p 1 2)
V4 cp4 0 PULSE(0 {vdd} {5*tw} 50p 50p 1 2)
V5 cp5 0 PULSE(0 {vdd} {6*tw} 50p 50p 1 2)
V6 cp6 0 PULSE(0 {vdd} {7*tw} 50p 50p 1 2)
V7 cp7 0 PULSE(0 {vdd} {8*tw} 50p 50p 1 2)
V8 cp8 0 PULSE(0 {vdd} {9*tw} 50p 50p 1 2)
V9 cp9 0 PULSE(0 {vdd} {10*tw} 50p 50p 1 2)
V10 cp10 0 PULSE(0 {vdd} {11*tw} 50p 50p 1 2)
V11 cp11 0 PULSE(0 {vdd} {12*tw} 50p 50p 1 2)
V12 cp12 0 PULSE(0 {vdd} {13*tw} 50p 50p 1 2)
V13 cp13 0 PULSE(0 {vdd} {14*tw} 50p 50p 1 2)
V14 cp14 0 PULSE(0 {vdd} {15*tw} 50p 50p 1 2)
V15 cp15 0 PULSE(0 {vdd} {16*tw} 50p 50p 1 2)
V16 cp16 0 PULSE(0 {vdd} {17*tw} 50p 50p 1 2)
V17 cp17 0 PULSE(0 {vdd} {18*tw} 50p 50p 1 2)
V18 cp18 0 PULSE(0 {vdd} {19*tw} 50p 50p 1 2)
V19 cp19 0 PULSE(0 {vdd} {20*tw} 50p 50p 1 2)
V20 cp20 0 PULSE(0 {vdd} {21*tw} 50p 50p 1 2)
V21 cp21 0 PULSE(0 {vdd} {22*tw} 50p 50p 1 2)
V22 cp22 0 PULSE(0 {vdd} {23*tw} 50p 50p 1 2)
V23 cp23 0 PULSE(0 {vdd} {24*tw} 50p 50p 1 2)
V24 cp24 0 PULSE(0 {vdd} {25*tw} 50p 50p 1 2)
V25 cp25 0 PULSE(0 {vdd} {26*tw} 50p 50p 1 2)
V26 cp26 0 PULSE(0 {vdd} {27*tw} 50p 50p 1 2)
V27 cp27 0 PULSE(0 {vdd} {28*tw} 50p 50p 1 2)
V28 cp28 0 PULSE(0 {vdd} {29*tw} 50p 50p 1 2)
V29 cp29 0 PULSE(0 {vdd} {30*tw} 50p 50p 1 2)
V30 cp30 0 PULSE(0 {vdd} {31*tw} 50p 50p 1 2)
V31 cp31 0 PULSE(0 {vdd} {32*tw} 50p 50p 1 2)
XB tp tn vdd 0 cp31 cp30 cp29 cp28 cp27 cp26 cp25 cp24 cp23 cp22 cp21 cp20 cp19 cp18 cp17 cp16 cp15 cp14 cp13 cp12 cp11 cp10 cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 hawtc_dco_prop
.options method=trap
.control
save i(vtp) i(vtn) tp tn vdd xb.xu0.sa xb.xu0.sb
tran 1p 165n 0 3.125p
let w0 = 2*pi*3.2e9
let id = (i(vtn) - i(vtp))/2
let ic = id*cos(w0*time)
let is = id*sin(w0*time)
let cv = vector(33)
let gv = vector(33)
let k = 0
while k < 33
  let t1 = k*5n + 2.5n
  let t2 = k*5n + 5n
  meas tran qc integ ic from=$&t1 to=$&t2
  meas tran qs integ is from=$&t1 to=$&t2
  let cv[k] = 2*qc/2.5n/(0.9*w0)
  let gv[k] = 2*qs/2.5n/0.9
  let k = k + 1
end
* summary, kHz on the 1.649 pF tank
let c_min = cv[0]*1e15
let c_max = cv[32]*1e15
let unit = (cv[32] - cv[0])/32*1e15
let unit_khz = unit*1e-15/(2*1.649e-12)*3.2e9/1e3
echo "prop_c_code0_ff = $&c_min"
echo "prop_c_code32_ff = $&c_max"
echo "prop_unit_ff = $&unit"
echo "prop_unit_khz = $&unit_khz"
let dmax = 0
let dmin = 100
let k = 1
while k < 33
  let st = (cv[k] - cv[k-1])*1e15
  if st > dmax
    let dmax = st
  end
  if st < dmin
    let dmin = st
  end
  let k = k + 1
end
echo "prop_step_max_ff = $&dmax"
echo "prop_step_min_ff = $&dmin"
let rp0 = 1/gv[0]
let rpn = 1/gv[32]
echo "prop_rp_code0_ohm = $&rp0"
echo "prop_rp_code32_ohm = $&rpn"
* thin-oxide stress, settled and with the code edges
let ph = time - floor(time/5n)*5n
let msk = ph gt 2.5n
let stress = 0
let edge = 0
let x = vecmax(abs(v(tp) - v(xb.xu0.sa))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.sa)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.sa))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.sa)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.sb))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.sb)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.sb))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.sb)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.sa) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.sa) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.sb) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.sb) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(vdd) - v(xb.xu0.sa))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(vdd) - v(xb.xu0.sa)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(vdd) - v(xb.xu0.sb))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(vdd) - v(xb.xu0.sb)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.sa) - v(xb.xu0.sb))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.sa) - v(xb.xu0.sb)))
if x > edge
  let edge = x
end
echo "prop_stress_v = $&stress"
echo "prop_stress_edge_v = $&edge"
.endc
.end
