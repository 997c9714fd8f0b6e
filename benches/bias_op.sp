* bias_op bias currents, enable and start-up

.include @HEADER@
* signoff's leaf netlist or the circuit
.include @NETLIST@

* receiving mirror input
.subckt dload L
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XL L L 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dload

* X1 enabled
VDD1 VDD1 0 {vdd}
X1 VDD1 0 VDD1 O1DCO O1BP O1PD O1DIV O1BUF O1REG hawtc_bias
VM1DCO O1DCO L1DCO 0
XL1DCO L1DCO dload
VM1BP O1BP L1BP 0
XL1BP L1BP dload
VM1PD O1PD L1PD 0
XL1PD L1PD dload
VM1DIV O1DIV L1DIV 0
XL1DIV L1DIV dload
VM1BUF O1BUF L1BUF 0
XL1BUF L1BUF dload
VM1REG O1REG L1REG 0
XL1REG L1REG dload

* X2 disabled
VDD2 VDD2 0 {vdd}
X2 VDD2 0 0 O2DCO O2BP O2PD O2DIV O2BUF O2REG hawtc_bias
VM2DCO O2DCO L2DCO 0
XL2DCO L2DCO dload
VM2BP O2BP L2BP 0
XL2BP L2BP dload
VM2PD O2PD L2PD 0
XL2PD L2PD dload
VM2DIV O2DIV L2DIV 0
XL2DIV L2DIV dload
VM2BUF O2BUF L2BUF 0
XL2BUF L2BUF dload
VM2REG O2REG L2REG 0
XL2REG L2REG dload

* X3 supply ramp, then enable
VDD3 VDD3 0 PWL(0 0 100n {vdd})
VEN3 EN3 0 PWL(0 0 300n 0 300.05n {vdd})
X3 VDD3 0 EN3 O3DCO O3BP O3PD O3DIV O3BUF O3REG hawtc_bias
VM3DCO O3DCO L3DCO 0
XL3DCO L3DCO dload
VM3BP O3BP L3BP 0
XL3BP L3BP dload
VM3PD O3PD L3PD 0
XL3PD L3PD dload
VM3DIV O3DIV L3DIV 0
XL3DIV L3DIV dload
VM3BUF O3BUF L3BUF 0
XL3BUF L3BUF dload
VM3REG O3REG L3REG 0
XL3REG L3REG dload

* X4 enable tied to a slow supply
VDD4 VDD4 0 PWL(0 0 1u {vdd})
X4 VDD4 0 VDD4 O4DCO O4BP O4PD O4DIV O4BUF O4REG hawtc_bias
VM4DCO O4DCO L4DCO 0
XL4DCO L4DCO dload
VM4BP O4BP L4BP 0
XL4BP L4BP dload
VM4PD O4PD L4PD 0
XL4PD L4PD dload
VM4DIV O4DIV L4DIV 0
XL4DIV L4DIV dload
VM4BUF O4BUF L4BUF 0
XL4BUF L4BUF dload
VM4REG O4REG L4REG 0
XL4REG L4REG dload
* X5 outputs into 0.6 V
VDD5 VDD5 0 {vdd}
X5 VDD5 0 VDD5 O5DCO O5BP O5PD O5DIV O5BUF O5REG hawtc_bias
VM5DCO O5DCO 0 0.6
VM5BP O5BP 0 0.6
VM5PD O5PD 0 0.6
VM5DIV O5DIV 0 0.6
VM5BUF O5BUF 0 0.6
VM5REG O5REG 0 0.6

.options method=trap
.control
op
let p = -i(VDD1) * v(VDD1) * 1e3
echo "op_power_mw = $&p"
foreach o dco bp pd div buf reg
  let a = i(vm1$o) * 1e6
  echo "op_iref_{$o}_ua = $&a"
  let b = i(vm5$o) * 1e6
  echo "op06_iref_{$o}_ua = $&b"
end
let off = 0
foreach o dco bp pd div buf reg
  let a = abs(i(vm2$o)) * 1e6
  if a > off
    let off = a
  end
end
echo "off_max_ua = $&off"
tran 1n 2u 0 1n
* final currents as 100 ns means
* trap rings from point to point on the loads' small capacitances
let tmin = 1e9
let tmax = -1e9
foreach o dco bp pd div buf reg
  meas tran fin_{$o} avg i(vm3{$o}) from=1.9u to=2u
  meas tran fin4_{$o} avg i(vm4{$o}) from=1.9u to=2u
  let a = fin_{$o} * 1e6
  let b = fin4_{$o} * 1e6
  echo "tr_iref_{$o}_ua = $&a"
  echo "tr4_iref_{$o}_ua = $&b"
  if a < tmin
    let tmin = a
  end
  if a > tmax
    let tmax = a
  end
  if b < tmin
    let tmin = b
  end
  if b > tmax
    let tmax = b
  end
end
echo "tr_min_ua = $&tmin"
echo "tr_max_ua = $&tmax"
* start-up waveform of X3
wrdata bias_start.dat i(vm3dco)
.endc
.end
