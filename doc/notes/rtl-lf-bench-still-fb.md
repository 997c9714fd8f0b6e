# rtl: the filter bench's still FB read as a stopped tank

**Failure.** After the stopped-tank test was added to hawtc_lock, hawtc_lf_tb
mismatched from 1.33 us on: the sequencer left ACQUIRE for the class-B restart, EN
fell and the codes left the reference model's.

**Cause.** The bench tied FB to 0, since the filter alone does not need it. The new
test counts FB edges over 128 cycles in ACQUIRE and LOCKED and takes fewer than 64 as
a tank that has stopped.

**Fix.** The bench drives FB as a running tank gives it, one rise a REF period
halfway between REF's edges; the filter's checks are unchanged and pass.
