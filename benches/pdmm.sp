* pdmm peak detector trip at AT = 8 for one mismatch sample
.include ref_driver.sp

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
* bias block on its own supply, since its mismatch moves the target too
VDDB vddb 0 {vdd}
XB vddb 0 vddb idco ibp iref idiv ibuf ireg hawtc_bias
XL1 idco bench_iref_load
XL2 ibp bench_iref_load
XL3 idiv bench_iref_load
XL4 ibuf bench_iref_load
XL5 ireg bench_iref_load
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
* amplitude, set between REF edges by the search
VA aset 0 dc 0.9
RA aset amp 1k
CA amp 0 0.1p
* tank
BTP tp 0 V = 1.3 + 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
BTN tn 0 V = 1.3 - 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
XPD tp tn vdd 0 ref at3 at2 at1 at0 iref ahi hawtc_peakdet
* logic input load
CIN ahi 0 2f

.options method=trap reltol=1e-4 minbreak=1e-15

.control
* binary search on the amplitude
* the latch is read 2 ns after each REF edge and the amplitude moves at once, so S
* has 8 ns to settle before the next decision
let target = 0.9
let ndec = 9
let j = 0
while j < ndec
  let j = j + 1
  let ts = 7e-9 + 10e-9 * j
  stop when time = $&ts
end
let tend = 7.5e-9 + 10e-9 * ndec
tran 6.25p $&tend 0 6.25p

let a = target
let step = 0.08 * target
let qlast = -1
let disagree = 0
let above = 0
let j = 0
while j < ndec
  let j = j + 1
  let n = length(time)
  let vd = v(vdd)[n - 1]
  let q = v(xpd.q)[n - 1]
  let vahi = v(ahi)[n - 1]
  let d = q gt 0.5 * vd
  let h = vahi gt 0.5 * vd
* AHI carries the previous decision
  if (qlast ge 0) & (h ne qlast)
    let disagree = disagree + 1
  end
  if (q gt 0.1 * vd) & (q lt 0.9 * vd)
    let disagree = disagree + 1
  end
  let qlast = d
  let above = above + d
  let a = a - step * (2 * d - 1)
  let step = step / 2
  if j < ndec
    alter VA dc = $&a
    resume
  end
end

* a search that went one way throughout found no trip
let turned = (above gt 0) & (above lt ndec)
if turned & (disagree eq 0)
  let offset = (a / target - 1) * 100
  echo "pd_offset_pct = $&offset"
  echo "pd_trip_v = $&a"
else
  echo "pdmm: no trip; $&above of $&ndec decisions above, AHI against the latch $&disagree times"
end
.endc
.end
