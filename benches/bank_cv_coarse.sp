* bank_cv_coarse coarse bank capacitance against code
.include @HEADER@
.include @ROOT@/circuits/hawtc_dco_coarse.sp
.param f0=3.2e9 tw=7.5n
VDD vdd 0 {vdd}
VTP tp 0 SIN(1.3 0.45 {f0})
VTN tn 0 SIN(1.3 -0.45 {f0})
* code k during [k tw, (k+1) tw)
* 16 of each code's 24 cycles let a released bottom plate return to its bias
V0 cc0 0 PULSE(0 {vdd} {1*tw} 50p 50p {1*tw-50p} {2*tw})
V1 cc1 0 PULSE(0 {vdd} {2*tw} 50p 50p {2*tw-50p} {4*tw})
V2 cc2 0 PULSE(0 {vdd} {4*tw} 50p 50p {4*tw-50p} {8*tw})
V3 cc3 0 PULSE(0 {vdd} {8*tw} 50p 50p {8*tw-50p} {16*tw})
V4 cc4 0 PULSE(0 {vdd} {16*tw} 50p 50p {16*tw-50p} {32*tw})
V5 cc5 0 PULSE(0 {vdd} {32*tw} 50p 50p {32*tw-50p} {64*tw})
XB tp tn vdd 0 cc5 cc4 cc3 cc2 cc1 cc0 hawtc_dco_coarse
.options method=trap
.control
save i(vtp) i(vtn) tp tn vdd xb.g5 xb.g0 xb.xu5.a xb.xu5.b xb.xu0.a xb.xu0.b
tran 1p 480n 0 3.125p
let w0 = 2*pi*3.2e9
let id = (i(vtn) - i(vtp))/2
let ic = id*cos(w0*time)
let is = id*sin(w0*time)
let cv = vector(64)
let gv = vector(64)
let k = 0
while k < 64
  let t1 = k*7.5n + 5n
  let t2 = k*7.5n + 7.5n
  meas tran qc integ ic from=$&t1 to=$&t2
  meas tran qs integ is from=$&t1 to=$&t2
  let cv[k] = 2*qc/2.5n/(0.9*w0)
  let gv[k] = 2*qs/2.5n/0.9
  let k = k + 1
end
let k = 0
while k < 64
  let cc = cv[k]*1e15
  echo "c_code$&k = $&cc"
  let k = k + 1
end
* summary
let c_min = cv[0]*1e15
let c_max = cv[63]*1e15
let lsb = (cv[63] - cv[0])/63*1e15
echo "coarse_c_code0_ff = $&c_min"
echo "coarse_c_code63_ff = $&c_max"
echo "coarse_lsb_ff = $&lsb"
let b0 = (cv[1]-cv[0])*1e15
let b1 = (cv[2]-cv[0])*1e15
let b2 = (cv[4]-cv[0])*1e15
let b3 = (cv[8]-cv[0])*1e15
let b4 = (cv[16]-cv[0])*1e15
let b5 = (cv[32]-cv[0])*1e15
echo "coarse_bit0_ff = $&b0"
echo "coarse_bit1_ff = $&b1"
echo "coarse_bit2_ff = $&b2"
echo "coarse_bit3_ff = $&b3"
echo "coarse_bit4_ff = $&b4"
echo "coarse_bit5_ff = $&b5"
let dmax = 0
let dmin = 100
let k = 1
while k < 64
  let st = (cv[k] - cv[k-1])*1e15
  if st > dmax
    let dmax = st
  end
  if st < dmin
    let dmin = st
  end
  let k = k + 1
end
echo "coarse_step_max_ff = $&dmax"
echo "coarse_step_min_ff = $&dmin"
let rp0 = 1/gv[0]
let rp63 = 1/gv[63]
let q0 = 10*rp0/(rp0 + 302)
let q63 = 10*rp63/(rp63 + 302)
echo "coarse_rp_code0_ohm = $&rp0"
echo "coarse_rp_code63_ohm = $&rp63"
echo "coarse_q_code0 = $&q0"
echo "coarse_q_code63 = $&q63"
* thin-oxide stress, settled and with the code edges
let ph = time - floor(time/7.5n)*7.5n
let msk = ph gt 5n
let stress = 0
let edge = 0
let x = vecmax(abs(v(xb.xu5.a) - v(xb.g5))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu5.a) - v(xb.g5)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu5.b) - v(xb.g5))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu5.b) - v(xb.g5)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu5.a) - v(xb.xu5.b))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu5.a) - v(xb.xu5.b)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu5.a) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu5.a) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu5.b) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu5.b) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.g5) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.g5) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - v(xb.g5))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.g5)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.g5))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.g5)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - v(xb.xu5.a))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.xu5.a)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.xu5.b))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.xu5.b)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.g5) - v(vdd))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.g5) - v(vdd)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.a) - v(xb.g0))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.a) - v(xb.g0)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.b) - v(xb.g0))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.b) - v(xb.g0)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.a) - v(xb.xu0.b))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.a) - v(xb.xu0.b)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.a) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.a) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.xu0.b) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.xu0.b) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.g0) - 0)*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.g0) - 0))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - v(xb.g0))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.g0)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.g0))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.g0)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.a))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tp) - v(xb.xu0.a)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.b))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(tn) - v(xb.xu0.b)))
if x > edge
  let edge = x
end
let x = vecmax(abs(v(xb.g0) - v(vdd))*msk)
if x > stress
  let stress = x
end
let x = vecmax(abs(v(xb.g0) - v(vdd)))
if x > edge
  let edge = x
end
echo "coarse_stress_v = $&stress"
echo "coarse_stress_edge_v = $&edge"
.endc
.end
