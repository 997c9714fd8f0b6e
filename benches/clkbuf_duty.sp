* hawtc_clkbuf bench: duty cycle, delay, power and tank input capacitance.
* The tank is an ideal differential sine at 3.2 GHz around VCT = 1.3 V whose
* differential peak steps through 0.90 V (class-C at AT = 8), 0.50 V (class-B,
* the smallest) and 1.25 V (the largest), 40 ns each, in one transient; the
* buffer's duty-cycle loop settles within each step.
* CK and CKB carry the serializer's 100 fF each (HAWTC interfaces, Levels).
* IREF_BUF is fed from an ideal source from VDD: 15 uA (HAWTC interfaces, Bias);
* the measuring script also runs it at 10 and 20 uA (token IBUF).
* Written out: time, CK, CKB, TP - TN, VDD current, TP current and the
* duty loop's control VB (wrdata).

.include @HEADER@
* the cell: signoff's leaf netlist, or circuits/hawtc_clkbuf.sp by hand
.include @NETLIST@

.param f0=3.2e9 vct=1.3
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB VDD IREF_BUF @IBUF@

* differential peak a(t), volts: 0.9 to 40 ns, 0.5 to 80 ns, 1.25 to 120 ns
VAMP AMP 0 PWL(0 0.9 39.9n 0.9 40.1n 0.5 79.9n 0.5 80.1n 1.25 120n 1.25)
BTP TPS 0 V = {vct} + 0.5*v(AMP)*sin(2*3.14159265358979*{f0}*time)
BTN TNS 0 V = {vct} - 0.5*v(AMP)*sin(2*3.14159265358979*{f0}*time)
* zero-volt ammeters: the tank current into the buffer
VTP TPS TP 0
VTN TNS TN 0

XBUF TP TN VDD VSS IREF_BUF CK CKB hawtc_clkbuf
CLCK CK 0 100f
CLCKB CKB 0 100f

.options method=trap
.control
tran 1p 120n 0 3.125p
wrdata clkbuf_duty.dat v(CK) v(CKB) v(TP,TN) i(VDD) i(VTP) v(XBUF.VB)
let ok = 1
echo "sim_ok = $&ok"
.endc
.end
