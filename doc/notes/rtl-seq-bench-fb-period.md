# rtl: the sequencer bench lost lock after every gear shift

**Failure.** The first version of tb/hawtc_seq_tb.sv declared lock, shifted to low
gear and then raised loss of lock 512 cycles later on abs(sum PD) = 490 of 512. The
integrator's 32-cycle mean at the shift sat 0.5 fine unit (150 kHz) above the code the
DCO model needed, and low gear took hundreds of cycles to pull it back.

**Cause.** The bench's DCO model, not the logic. It took each FB period from the codes
in force at FB's rising edge. An FB edge just before a REF edge (PD = 1) used the old
code for the whole period, one just after it the new code, so the code that set the
frequency depended on the sign of the phase. With the high gear's 2 fine units of
proportional step this shifted the mean code that held the phase away from the one
that gave 3.2 GHz.

**Fix.** The model integrates the DCO's phase in 0.25 ns steps, offset from REF's edges,
and places each FB edge where the phase crosses a multiple of 32 cycles. The gear
shift then held lock through 3000 cycles, a 20 ps reference step and 4 ps of FB jitter.
