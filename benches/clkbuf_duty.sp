* clkbuf_duty clock buffer duty, delay and power

.include @HEADER@
* signoff's leaf netlist or the circuit
.include @NETLIST@

.param f0=3.2e9 vct=1.3
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB VDD IREF_BUF @IBUF@

* differential peak steps, 40 ns each
VAMP AMP 0 PWL(0 0.9 39.9n 0.9 40.1n 0.5 79.9n 0.5 80.1n 1.25 120n 1.25)
BTP TPS 0 V = {vct} + 0.5*v(AMP)*sin(2*3.14159265358979*{f0}*time)
BTN TNS 0 V = {vct} - 0.5*v(AMP)*sin(2*3.14159265358979*{f0}*time)
* tank current ammeters
VTP TPS TP 0
VTN TNS TN 0

XBUF TP TN VDD VSS IREF_BUF CK CKB hawtc_clkbuf
* serializer loads
CLCK CK 0 100f
CLCKB CKB 0 100f

.options method=trap
.control
save v(CK) v(CKB) v(TP) v(TN) i(VDD) i(VTP) v(XBUF.VB)
tran 1p 120n 0 3.125p
wrdata clkbuf_duty.dat v(CK) v(CKB) v(TP,TN) i(VDD) i(VTP) v(XBUF.VB)
let ok = 1
echo "sim_ok = $&ok"
.endc
.end
