* dco_tankreg regulator load step and enable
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
