# Logic bench: the register read-back detuned the locked loop

**Failure.** On the plant from the tt blocks run on e0b259d, case register_fields
failed one check: with Kp = 3 the proportional code stayed at 19 over the 64 cycles
looked at, where 13 and 19 alternate in lock. The same RTL passed on the plant from
the run on 3e575b2.

**Cause.** The case wrote and read back every register while the loop ran in low
gear, and left KI_LO at 0x123 (291/4096 of a fine unit a cycle against 5) and Kp at 3
through the whole read-back, about 60 cycles. The integrator moved about 4 fine units
(1.3 MHz), which the low gear's integral of 5 takes thousands of cycles to undo, so
PD held one sign for longer than the check's 64 cycles. Whether it did depended on
the PD pattern during the read-back, so it passed or failed with the plant.

**Fix.** The case writes KI_HI, KI_LO and Kp back right after reading each, so the
loop runs with its test gains for 4 cycles each; every check is unchanged. It passes
on the plant from e0b259d; the earlier plant lacks the start-up run's figures that the
fit now needs, so it was not run again.
