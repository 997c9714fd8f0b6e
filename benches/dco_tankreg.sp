* HAWTC tank regulator bench: hawtc_tankreg alone, IREF_REG from an ideal 15 uA
* source (HAWTC block interfaces, Bias). EN rises at 0.1 us; the load steps 0 -> 6 mA
* at 1 us (10 ns edge) and back to 1 mA at 2 us; EN falls at 3 us.
* Prints VCT unloaded, at 6 mA and at 1 mA, the droop of the step, the pass gate
* at 6 mA, and VCT 0.5 us after EN falls.
.include @HEADER@
.include @ROOT@/circuits/hawtc_tankreg.sp
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.1u 0 0.11u {vdd} 3u {vdd} 3.01u 0)
IREF vdd iref 15u
XR vdd 0 en iref vct hawtc_tankreg
ILOAD vct 0 pwl(0 0 1u 0 1.01u 6m 2u 6m 2.01u 1m)
.options method=trap
.tran 1n 3.5u 0 1n
.control
run
meas tran vct_0ma find v(vct) at=0.95u
meas tran vct_6ma find v(vct) at=1.95u
meas tran vct_1ma find v(vct) at=2.95u
meas tran vct_min min v(vct) from=1u to=1.5u
meas tran vng_6ma find v(xr.ng) at=1.95u
meas tran vct_off find v(vct) at=3.5u
let droop = vct_0ma - vct_min
echo "tankreg_vct_0ma = $&vct_0ma"
echo "tankreg_vct_6ma = $&vct_6ma"
echo "tankreg_vct_1ma = $&vct_1ma"
echo "tankreg_droop_v = $&droop"
echo "tankreg_ng_6ma = $&vng_6ma"
echo "tankreg_vct_off = $&vct_off"
.endc
.end
