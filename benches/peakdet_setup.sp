* peakdet_setup AHI setup to the logic's REF edge
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/ref_driver.sp

* mirror loads on the unused bias outputs
.subckt bench_iref_load L
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XL L L 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref_load

VDD vdd 0 {vdd}
* REF through its driver, on its own supply
VREF refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
* bias block on its own supply
* the target takes part of its step from this current
VDDB vddb 0 {vdd}
XB vddb 0 vddb idco ibp iref idiv ibuf ireg hawtc_bias
XL1 idco bench_iref_load
XL2 ibp bench_iref_load
XL3 idiv bench_iref_load
XL4 ibuf bench_iref_load
XL5 ireg bench_iref_load
* amplitude steps after every other REF edge
VSW sw 0 PWL(0.000n -1
+ 26.025n -1
+ 26.125n 1
+ 46.025n 1
+ 46.125n -1
+ 66.025n -1
+ 66.125n 1
+ 86.025n 1
+ 86.125n -1
+ 106.025n -1
+ 106.125n 1
+ 126.025n 1
+ 126.125n -1
+ 146.025n -1
+ 146.125n 1)
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
* the corner's trip, set by the script
.param acen=0.9
BAMP amp 0 V = {acen} * (1 + 0.0556 * v(sw))
* tank
BTP tps 0 V = 1.3 + 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
BTN tns 0 V = 1.3 - 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
VITP tps tp 0
VITN tns tn 0
XPD tp tn vdd 0 ref at3 at2 at1 at0 iref ahi hawtc_peakdet
* logic input load
CIN ahi 0 2f

.options method=trap minbreak=1e-15
.tran 6.25p 155n 0 6.25p

.control
save v(ref) v(ahi) v(amp) v(xpd.s) v(xpd.r) v(vddr)
run
wrdata peakdet_setup.txt v(ref) v(ahi) v(amp) v(xpd.s) v(xpd.r)
let vh = 0.5 * vecmax(v(vddr))
let vd = vecmax(v(ahi))
let inb = pos(v(ahi) - 0.1 * vd) * pos(0.9 * vd - v(ahi))
let tb = time * inb
* worst setup over REF edges 3 to 14
* a cycle where AHI did not move counts a whole period
let worst = 1
let flips = 0
let bad = 0
let n = 2
while n < 14
  let n = n + 1
  let nr = n + 1
  meas tran tr when v(ref)=$&vh rise=$&nr
  let win = (time gt tr - 10e-9) * (time lt tr - 0.02e-9)
  let m = vecmax(tb * win)
  let su = 10e-9
  if m > 0
    let su = tr - m
    let flips = flips + 1
  end
  if su < worst
    let worst = su
  end
  let ta = tr - 0.02e-9
  meas tran va find v(ahi) at=$&ta
  if (va > 0.1 * vd) & (va < 0.9 * vd)
    let bad = bad + 1
  end
end
let ahins = worst * 1e9
echo "ahi_setup_ns = $&ahins"
echo "ahi_flips = $&flips"
echo "ahi_bad = $&bad"
.endc
.end
