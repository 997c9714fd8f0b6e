* HAWTC peak detector, design review R9: AHI settled half a REF period before the
* logic's next rising edge. AT = 8 (0.90 V target); the tank's differential peak
* amplitude steps between acen - 5.6 % and acen + 5.6 % (0.85 V and 0.95 V for
* acen = 0.90 V) 1 ns after every other REF rising edge, so AHI changes every
* other cycle. detectors.py sets acen to the trip found at the corner. Tank sine
* 3.2 GHz on a 1.3 V common mode, CLK = REF 100 MHz with 50 ps edges, IREF_PD an
* ideal 15 uA.
* Prints ahi_setup_ns: over REF rising edges 3 to 14, the least time from AHI last
* leaving the band 10 % to 90 % of VDD to that edge (a cycle where AHI did not move
* counts as settled the whole period), and ahi_flips, the cycles where it moved.
* Every edge must find AHI at a rail: ahi_bad counts those that did not.
.include @HEADER@
.include @ROOT@/circuits/hawtc_peakdet.sp

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
IREF vdd iref 15u
* sw: -1 low, +1 high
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
.param acen=0.9
BAMP amp 0 V = {acen} * (1 + 0.0556 * v(sw))
BTP tps 0 V = 1.3 + 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
BTN tns 0 V = 1.3 - 0.5 * v(amp) * sin(2 * pi * 3.2e9 * time)
VITP tps tp 0
VITN tns tn 0
XPD tp tn vdd 0 clk at3 at2 at1 at0 iref ahi hawtc_peakdet
* the logic's flip-flop input on AHI
CIN ahi 0 2f

.options method=trap minbreak=1e-15
.tran 6.25p 155n 0 6.25p

.control
run
wrdata peakdet_r9.txt v(clk) v(ahi) v(amp) v(xpd.s) v(xpd.r)
linearize v(ahi)
let vd = vecmax(v(ahi))
let inb = pos(v(ahi) - 0.1 * vd) * pos(0.9 * vd - v(ahi))
let tb = time * inb
let dt = 6.25e-12
let worst = 1
let flips = 0
let bad = 0
let n = 2
while n < 14
  let n = n + 1
  let tr = 5.025e-9 + n * 10e-9
  let i1 = floor((tr - 10e-9) / dt)
  let i2 = floor((tr - 0.02e-9) / dt)
  let m = vecmax(tb[i1,i2])
  let su = 10e-9
  if m > 0
    let su = tr - m
    let flips = flips + 1
  end
  if su < worst
    let worst = su
  end
  let va = v(ahi)[i2]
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
