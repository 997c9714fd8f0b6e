# Start-up run: the loads rang on a held tank

**Failure.** The first part of the start-up run (EN from 0, the tank held still by
a bench resistor of 10 ohm across TP and TN, 2 ns step) took 378 s for 2 us at tt.
From about 0.3 us on, the divide-by-2's latch outputs read 4.5 V and its
converter's input climbed linearly to 71 kV (scratch run of dco_startup.sp, tt, on
3e575b2).

**Cause.** With TP and TN held equal, the divider's latches and the clock
buffer's chains sit at their switching thresholds and ring at gigahertz. The
simulator followed the ringing with steps far below the 2 ns maximum, then lost it
into a false solution.

**Fix.** The first part loads the bias block's IREF_DIV, IREF_BUF and IREF_PD with
copies of each block's bias diode only; the oscillating windows of the second part
carry the whole divider, buffer and detector. The same 2 us took 8.6 s. A first part
of 40 us at a 5 ns step then took 69 CPU seconds at tt, on the core before its EN
port.
