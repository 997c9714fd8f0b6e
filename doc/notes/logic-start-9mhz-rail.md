# Logic bench: the 9 MHz start reaches the integrator's rail on the run's plant

**Failure.** Once the logic bench's plant came from the tt blocks run (on 3e575b2,
2026-12-23) instead of the hand-made case, case start_9mhz failed at +9 MHz: ACQUIRE,
started at CF 32 with the tank 9 MHz fast there, reached the integrator's top rail
after 613 cycles, stepped one band and locked after 1282 cycles, over the case's 1000.
With the plant's trip moved from -2.83 to -7.45 ps (FB's load) it locked on the same
band after 1026 cycles. The -9 MHz start locked in 770 cycles, and both signs locked
in 770 cycles on the hand-made case with the same RTL.

**Cause.** The case offsets the tank from the band table's frequency at CF 32, taken at
the amplitude of the table's tail code (29, 0.63 V from the run's sweep), while the
plant runs class-C at tail code 40 (0.91 V). The run's class-C sweep rises 1.8 MHz
a volt, so the tank starts 9.5 MHz fast, and the lock needs CF 61.5, 29.5 units of
0.32 MHz above CF 32 and 1.5 below the integrator's rail. The high gear's pull-in
overshoots that and holds the integer part at 63, which the rail rule reads as a
target beyond the band.

**Holds now.** The case stays as it was and is listed as a miss in the logic bench
(tb/logic_list.py), which prints it and does not count it; the lead regenerates the
plant from the final circuits, and the case counts again once it is off the list.
