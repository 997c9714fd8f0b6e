# Clock buffer: the first duty loop rang

**Failure.** The first duty loop (VB on each first gate through 60 kohm, CK and
CKB summed through 50 kohm each onto 0.1 pF, OTA tail 15 uA, 1 pF on VB) rang
with a period near 20 ns at tt; at a 0.5 V tank the measured duty was 64 %.

**Cause.** Three poles close together: the SK filter (about 2.5 ns), the gate
bias network (60 kohm on about 40 fF, 2.4 ns) and the integrator, whose loop
crossing (about 90 MHz at the smallest swing) sat above the other two.

**Fix.** SK filter 20 kohm each on 50 fF (0.5 ns), gate resistors about 15 kohm
(later 30 kohm feedback and 30 kohm trim), OTA tail halved (1:2 from
IREF_BUF): the loop crosses under a fifth of the other poles. At tt it then
settled in about 15 ns.

**Run.** `benches/clkbuf_duty.sp`, tt (amplitude steps of 25 ns then).
