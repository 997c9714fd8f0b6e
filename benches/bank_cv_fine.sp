* bank_cv_fine fine bank capacitance against code
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_fine.sp
.param f0=3.2e9 tw=5n
VDD vdd 0 {vdd}
VTP tp 0 SIN(1.3 0.45 {f0})
VTN tn 0 SIN(1.3 -0.45 {f0})
* unit k turns on at (k+1) tw
V0 cf0 0 PULSE(0 {vdd} {1*tw} 50p 50p 1 2)
V1 cf1 0 PULSE(0 {vdd} {2*tw} 50p 50p 1 2)
V2 cf2 0 PULSE(0 {vdd} {3*tw} 50p 50p 1 2)
V3 cf3 0 PULSE(0 {vdd} {4*tw} 50p 50p 1 2)
V4 cf4 0 PULSE(0 {vdd} {5*tw} 50p 50p 1 2)
V5 cf5 0 PULSE(0 {vdd} {6*tw} 50p 50p 1 2)
V6 cf6 0 PULSE(0 {vdd} {7*tw} 50p 50p 1 2)
V7 cf7 0 PULSE(0 {vdd} {8*tw} 50p 50p 1 2)
V8 cf8 0 PULSE(0 {vdd} {9*tw} 50p 50p 1 2)
V9 cf9 0 PULSE(0 {vdd} {10*tw} 50p 50p 1 2)
V10 cf10 0 PULSE(0 {vdd} {11*tw} 50p 50p 1 2)
V11 cf11 0 PULSE(0 {vdd} {12*tw} 50p 50p 1 2)
V12 cf12 0 PULSE(0 {vdd} {13*tw} 50p 50p 1 2)
V13 cf13 0 PULSE(0 {vdd} {14*tw} 50p 50p 1 2)
V14 cf14 0 PULSE(0 {vdd} {15*tw} 50p 50p 1 2)
V15 cf15 0 PULSE(0 {vdd} {16*tw} 50p 50p 1 2)
V16 cf16 0 PULSE(0 {vdd} {17*tw} 50p 50p 1 2)
V17 cf17 0 PULSE(0 {vdd} {18*tw} 50p 50p 1 2)
V18 cf18 0 PULSE(0 {vdd} {19*tw} 50p 50p 1 2)
V19 cf19 0 PULSE(0 {vdd} {20*tw} 50p 50p 1 2)
V20 cf20 0 PULSE(0 {vdd} {21*tw} 50p 50p 1 2)
V21 cf21 0 PULSE(0 {vdd} {22*tw} 50p 50p 1 2)
V22 cf22 0 PULSE(0 {vdd} {23*tw} 50p 50p 1 2)
V23 cf23 0 PULSE(0 {vdd} {24*tw} 50p 50p 1 2)
V24 cf24 0 PULSE(0 {vdd} {25*tw} 50p 50p 1 2)
V25 cf25 0 PULSE(0 {vdd} {26*tw} 50p 50p 1 2)
V26 cf26 0 PULSE(0 {vdd} {27*tw} 50p 50p 1 2)
V27 cf27 0 PULSE(0 {vdd} {28*tw} 50p 50p 1 2)
V28 cf28 0 PULSE(0 {vdd} {29*tw} 50p 50p 1 2)
V29 cf29 0 PULSE(0 {vdd} {30*tw} 50p 50p 1 2)
V30 cf30 0 PULSE(0 {vdd} {31*tw} 50p 50p 1 2)
V31 cf31 0 PULSE(0 {vdd} {32*tw} 50p 50p 1 2)
V32 cf32 0 PULSE(0 {vdd} {33*tw} 50p 50p 1 2)
V33 cf33 0 PULSE(0 {vdd} {34*tw} 50p 50p 1 2)
V34 cf34 0 PULSE(0 {vdd} {35*tw} 50p 50p 1 2)
V35 cf35 0 PULSE(0 {vdd} {36*tw} 50p 50p 1 2)
V36 cf36 0 PULSE(0 {vdd} {37*tw} 50p 50p 1 2)
V37 cf37 0 PULSE(0 {vdd} {38*tw} 50p 50p 1 2)
V38 cf38 0 PULSE(0 {vdd} {39*tw} 50p 50p 1 2)
V39 cf39 0 PULSE(0 {vdd} {40*tw} 50p 50p 1 2)
V40 cf40 0 PULSE(0 {vdd} {41*tw} 50p 50p 1 2)
V41 cf41 0 PULSE(0 {vdd} {42*tw} 50p 50p 1 2)
V42 cf42 0 PULSE(0 {vdd} {43*tw} 50p 50p 1 2)
V43 cf43 0 PULSE(0 {vdd} {44*tw} 50p 50p 1 2)
V44 cf44 0 PULSE(0 {vdd} {45*tw} 50p 50p 1 2)
V45 cf45 0 PULSE(0 {vdd} {46*tw} 50p 50p 1 2)
V46 cf46 0 PULSE(0 {vdd} {47*tw} 50p 50p 1 2)
V47 cf47 0 PULSE(0 {vdd} {48*tw} 50p 50p 1 2)
V48 cf48 0 PULSE(0 {vdd} {49*tw} 50p 50p 1 2)
V49 cf49 0 PULSE(0 {vdd} {50*tw} 50p 50p 1 2)
V50 cf50 0 PULSE(0 {vdd} {51*tw} 50p 50p 1 2)
V51 cf51 0 PULSE(0 {vdd} {52*tw} 50p 50p 1 2)
V52 cf52 0 PULSE(0 {vdd} {53*tw} 50p 50p 1 2)
V53 cf53 0 PULSE(0 {vdd} {54*tw} 50p 50p 1 2)
V54 cf54 0 PULSE(0 {vdd} {55*tw} 50p 50p 1 2)
V55 cf55 0 PULSE(0 {vdd} {56*tw} 50p 50p 1 2)
V56 cf56 0 PULSE(0 {vdd} {57*tw} 50p 50p 1 2)
V57 cf57 0 PULSE(0 {vdd} {58*tw} 50p 50p 1 2)
V58 cf58 0 PULSE(0 {vdd} {59*tw} 50p 50p 1 2)
V59 cf59 0 PULSE(0 {vdd} {60*tw} 50p 50p 1 2)
V60 cf60 0 PULSE(0 {vdd} {61*tw} 50p 50p 1 2)
V61 cf61 0 PULSE(0 {vdd} {62*tw} 50p 50p 1 2)
V62 cf62 0 PULSE(0 {vdd} {63*tw} 50p 50p 1 2)
V63 cf63 0 PULSE(0 {vdd} {64*tw} 50p 50p 1 2)
XB tp tn vdd 0 cf63 cf62 cf61 cf60 cf59 cf58 cf57 cf56 cf55 cf54 cf53 cf52 cf51 cf50 cf49 cf48 cf47 cf46 cf45 cf44 cf43 cf42 cf41 cf40 cf39 cf38 cf37 cf36 cf35 cf34 cf33 cf32 cf31 cf30 cf29 cf28 cf27 cf26 cf25 cf24 cf23 cf22 cf21 cf20 cf19 cf18 cf17 cf16 cf15 cf14 cf13 cf12 cf11 cf10 cf9 cf8 cf7 cf6 cf5 cf4 cf3 cf2 cf1 cf0 hawtc_dco_fine
.options method=trap
.control
save i(vtp) i(vtn) tp tn vdd xb.xu0.s
tran 1p 325n 0 3.125p
let w0 = 2*pi*3.2e9
let id = (i(vtn) - i(vtp))/2
let ic = id*cos(w0*time)
let is = id*sin(w0*time)
let cv = vector(65)
let gv = vector(65)
let k = 0
while k < 65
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
let c_max = cv[64]*1e15
let unit = (cv[64] - cv[0])/64*1e15
let unit_khz = unit*1e-15/(2*1.649e-12)*3.2e9/1e3
echo "fine_c_code0_ff = $&c_min"
echo "fine_c_code64_ff = $&c_max"
echo "fine_unit_ff = $&unit"
echo "fine_unit_khz = $&unit_khz"
let dmax = 0
let dmin = 100
let k = 1
while k < 65
  let st = (cv[k] - cv[k-1])*1e15
  if st > dmax
    let dmax = st
  end
  if st < dmin
    let dmin = st
  end
  let k = k + 1
end
echo "fine_step_max_ff = $&dmax"
echo "fine_step_min_ff = $&dmin"
let rp0 = 1/gv[0]
let rpn = 1/gv[64]
echo "fine_rp_code0_ohm = $&rp0"
echo "fine_rp_code64_ohm = $&rpn"
* thin-oxide stress, settled and with the code edges
let ph = time - floor(time/5n)*5n
let msk = ph gt 2.5n
let stress = 0
let edge = 0
let x = vecmax(abs(v(tp) - v(xb.xu0.s))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.s)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.s))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.s)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.s) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.s) - 0))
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
let x = vecmax(abs(v(vdd) - v(xb.xu0.s))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(vdd) - v(xb.xu0.s)))
if x > edge
  let edge = x
end
echo "fine_stress_v = $&stress"
echo "fine_stress_edge_v = $&edge"
.endc
.end
