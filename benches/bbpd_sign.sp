* bbpd_sign detector decisions against FB's offset, read as the logic reads PD
.include ref_driver.sp

VDD vdd 0 {vdd}
* REF through its driver, on its own supply
VREF refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver

* FB and FBB through drivers like REF's, so their delay follows REF's over the
* corners. the first rise sits on REF and is not judged, since the first decision
* after the operating point differs. then FB early by 30 ps, late by 30, early by
* 15, late by 15
.param vs={vdd}
.param t1=15.035n t2=25.005n t3=35.065n t4=45.020n t5=55.050n
VFB fbs 0 PWL(0 0
+ {t1-25p} 0 {t1+25p} {vs} {t1+5n-25p} {vs} {t1+5n+25p} 0
+ {t2-25p} 0 {t2+25p} {vs} {t2+5n-25p} {vs} {t2+5n+25p} 0
+ {t3-25p} 0 {t3+25p} {vs} {t3+5n-25p} {vs} {t3+5n+25p} 0
+ {t4-25p} 0 {t4+25p} {vs} {t4+5n-25p} {vs} {t4+5n+25p} 0
+ {t5-25p} 0 {t5+25p} {vs} {t5+5n-25p} {vs} {t5+5n+25p} 0)
VFBB fbbs 0 PWL(0 {vs}
+ {t1-25p} {vs} {t1+25p} 0 {t1+5n-25p} 0 {t1+5n+25p} {vs}
+ {t2-25p} {vs} {t2+25p} 0 {t2+5n-25p} 0 {t2+5n+25p} {vs}
+ {t3-25p} {vs} {t3+25p} 0 {t3+5n-25p} 0 {t3+5n+25p} {vs}
+ {t4-25p} {vs} {t4+25p} 0 {t4+5n-25p} 0 {t4+5n+25p} {vs}
+ {t5-25p} {vs} {t5+25p} 0 {t5+5n-25p} 0 {t5+5n+25p} {vs})
VDDF vddf 0 {vdd}
xfb fbs fb vddf 0 bench_ref_driver
xfbb fbbs fbb vddf 0 bench_ref_driver
XBBPD ref fb fbb vdd 0 pd hawtc_bbpd
* logic input load
CIN pd 0 2f

* PWL breakpoints a few fs apart otherwise stall the step control
.options method=trap reltol=1e-4 minbreak=1e-15

.control
set num_threads=1
save ref fb pd vdd
tran 5p 66n 0 5p
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* FB's rise k meets REF's rise k + 1, whose decision is retimed at its fall and
* read by the logic at REF's rise k + 2
let want = vector(4)*0
let want[0] = 1
let want[2] = 1
let wrong = 0
let near = 1e6
let k = 0
while k < 4
  let nf = k + 2
  let ns = k + 3
  let nr = k + 4
  meas tran tr when v(ref)=$&vh rise=$&ns
  meas tran tf when v(fb)=$&vh rise=$&nf
  meas tran pdk find v(pd) when v(ref)=$&vh rise=$&nr
  let dt = (tf - tr)*1e12
  let early = dt lt 0
  if early ne want[k]
    echo "bbpd_sign: FB's offset $&dt ps in cycle $&ns has the other sign"
    let wrong = wrong + 1
  end
  if abs(dt) lt near
    let near = abs(dt)
  end
  let one = pdk gt vhi
  let zero = pdk lt vlo
  if (one ne want[k]) | (zero eq want[k])
    let wrong = wrong + 1
  end
  echo "bbpd_sign: cycle $&ns FB - REF $&dt ps, PD $&pdk V"
  let k = k + 1
end
echo "bbpd_least_offset_ps = $&near"
echo "bbpd_decisions_wrong = $&wrong"
.endc
.end
