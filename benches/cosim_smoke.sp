* cosim_smoke logic codes in reset, at release and in high gear

.include @HEADER@
.include @ROOT@/benches/ref_driver.sp

Vhi hi 0 {vdd}
* REF through its driver, on its own supply
Vref refs 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vddr vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
Varstn arstn 0 PWL(0 0 22n 0 22.05n {vdd})
* PD retimed as the detector gives it, high to 150 ns then toggling
Vpd pd 0 PULSE({vdd} 0 150n 50p 50p 9.95n 20n)

* analogue to digital at mid supply
* the bridge's default delay is 1 ns
Aadc [ref arstn pd hi 0] [dref darstn dpd dhi dlo] adc_mid
.model adc_mid adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* in_vec[47] first, REF last, as in the cosim wrapper
Alogic [
+ dhi                     $ 47 P_CLOSED
+ dlo dlo dlo dlo dhi     $ 46..42 P_KP = 1
+ dlo dlo                 $ 41..40 P_GEAR = 0 (high)
+ dhi dlo dlo dlo         $ 39..36 P_AT = 8
+ dlo                     $ 35 P_CLASSB = 0
+ dlo dhi dlo dhi dlo dlo $ 34..29 P_TAIL = 20
+ dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo   $ 28..17 P_CFF = 0x800 (0.5)
+ dhi dlo dlo dlo dlo dlo $ 16..11 P_CFI = 32
+ dlo dhi dhi dhi dhi dhi $ 10..5 P_CC = 31
+ dlo dlo dpd darstn dref $ 4 FB, 3 AHI, 2 PD, 1 ARSTN, 0 REF
+ ] [
+ dfallback dlock den drstn dat3 dat2 dat1 dat0 dclassb dtail5 dtail4 dtail3 dtail2
+ dtail1 dtail0 dcp31 dcp30 dcp29 dcp28 dcp27 dcp26 dcp25 dcp24 dcp23 dcp22 dcp21 dcp20
+ dcp19 dcp18 dcp17 dcp16 dcp15 dcp14 dcp13 dcp12 dcp11 dcp10 dcp9 dcp8 dcp7 dcp6 dcp5
+ dcp4 dcp3 dcp2 dcp1 dcp0 dcf63 dcf62 dcf61 dcf60 dcf59 dcf58 dcf57 dcf56 dcf55 dcf54
+ dcf53 dcf52 dcf51 dcf50 dcf49 dcf48 dcf47 dcf46 dcf45 dcf44 dcf43 dcf42 dcf41 dcf40
+ dcf39 dcf38 dcf37 dcf36 dcf35 dcf34 dcf33 dcf32 dcf31 dcf30 dcf29 dcf28 dcf27 dcf26
+ dcf25 dcf24 dcf23 dcf22 dcf21 dcf20 dcf19 dcf18 dcf17 dcf16 dcf15 dcf14 dcf13 dcf12
+ dcf11 dcf10 dcf9 dcf8 dcf7 dcf6 dcf5 dcf4 dcf3 dcf2 dcf1 dcf0 dcc5 dcc4 dcc3 dcc2 dcc1
+ dcc0 ] hawtc_logic
* library built by make cosim
.model hawtc_logic d_cosim simulation="@ROOT@/build/cosim/hawtc_cosim.so" delay=20p

* digital to analogue, rail to rail
Adac [
+ dfallback dlock den drstn dat3 dat2 dat1 dat0 dclassb dtail5 dtail4 dtail3 dtail2
+ dtail1 dtail0 dcp31 dcp30 dcp29 dcp28 dcp27 dcp26 dcp25 dcp24 dcp23 dcp22 dcp21 dcp20
+ dcp19 dcp18 dcp17 dcp16 dcp15 dcp14 dcp13 dcp12 dcp11 dcp10 dcp9 dcp8 dcp7 dcp6 dcp5
+ dcp4 dcp3 dcp2 dcp1 dcp0 dcf63 dcf62 dcf61 dcf60 dcf59 dcf58 dcf57 dcf56 dcf55 dcf54
+ dcf53 dcf52 dcf51 dcf50 dcf49 dcf48 dcf47 dcf46 dcf45 dcf44 dcf43 dcf42 dcf41 dcf40
+ dcf39 dcf38 dcf37 dcf36 dcf35 dcf34 dcf33 dcf32 dcf31 dcf30 dcf29 dcf28 dcf27 dcf26
+ dcf25 dcf24 dcf23 dcf22 dcf21 dcf20 dcf19 dcf18 dcf17 dcf16 dcf15 dcf14 dcf13 dcf12
+ dcf11 dcf10 dcf9 dcf8 dcf7 dcf6 dcf5 dcf4 dcf3 dcf2 dcf1 dcf0 dcc5 dcc4 dcc3 dcc2 dcc1
+ dcc0 ] [
+ fallback lock en rstn at3 at2 at1 at0 classb tail5 tail4 tail3 tail2 tail1 tail0 cp31
+ cp30 cp29 cp28 cp27 cp26 cp25 cp24 cp23 cp22 cp21 cp20 cp19 cp18 cp17 cp16 cp15 cp14
+ cp13 cp12 cp11 cp10 cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cf63 cf62 cf61 cf60 cf59
+ cf58 cf57 cf56 cf55 cf54 cf53 cf52 cf51 cf50 cf49 cf48 cf47 cf46 cf45 cf44 cf43 cf42
+ cf41 cf40 cf39 cf38 cf37 cf36 cf35 cf34 cf33 cf32 cf31 cf30 cf29 cf28 cf27 cf26 cf25
+ cf24 cf23 cf22 cf21 cf20 cf19 cf18 cf17 cf16 cf15 cf14 cf13 cf12 cf11 cf10 cf9 cf8 cf7
+ cf6 cf5 cf4 cf3 cf2 cf1 cf0 cc5 cc4 cc3 cc2 cc1 cc0 ] dac_cmos
.model dac_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

.options method=trap

.control
tran 10p 400n 0 50p
* counts and codes in units of the supply
let cfn = 0*v(hi)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let cfn = cfn + v(cf$k)/v(hi)
end
let cpn = 0*v(hi)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let cpn = cpn + v(cp$k)/v(hi)
end
let ccv = (v(cc0) + 2*v(cc1) + 4*v(cc2) + 8*v(cc3) + 16*v(cc4) + 32*v(cc5))/v(hi)
let tailv = (v(tail0) + 2*v(tail1) + 4*v(tail2) + 8*v(tail3) + 16*v(tail4) + 32*v(tail5))/v(hi)
let atv = (v(at0) + 2*v(at1) + 4*v(at2) + 8*v(at3))/v(hi)
let enl = v(en)/v(hi)
let rstnl = v(rstn)/v(hi)
let cf0l = v(cf0)/v(hi)
let cf63l = v(cf63)/v(hi)
let classbl = v(classb)/v(hi)
let lockl = v(lock)/v(hi)
let fbl = v(fallback)/v(hi)
* presets before the first REF edge
meas tran en_t0 find enl at=1n
meas tran rstn_t0 find rstnl at=1n
meas tran cc_t0 find ccv at=1n
meas tran tail_t0 find tailv at=1n
meas tran at_t0 find atv at=1n
meas tran classb_t0 find classbl at=1n
meas tran cf_t0 find cfn at=1n
meas tran cp_t0 find cpn at=1n
meas tran cf0_t0 find cf0l at=1n
meas tran cf63_t0 find cf63l at=1n
meas tran lock_t0 find lockl at=1n
meas tran fallback_t0 find fbl at=1n
* release on the first REF edge after ARSTN
meas tran rstn_rise_ns when rstnl=0.5 rise=1
let rstn_rise_ns = rstn_rise_ns*1e9
echo "rstn_rise_ns = $&rstn_rise_ns"
* codes 3 ns after each REF edge
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38
  let tk = 8e-9 + $k*10e-9
  meas tran cf_e$k find cfn at=$&tk
  meas tran cp_e$k find cpn at=$&tk
end
meas tran cc_end find ccv at=398n
meas tran en_end find enl at=398n
.endc
.end
