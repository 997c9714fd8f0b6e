# BBPD: SR latch state loaded the comparator (1 to 2 ps of hysteresis)

**Seen.** Deck `bbpd_sweep.sp`, tt, FB offsets in the order 20, 30.2, 40, 30.2, 20,
29, 40, 29 ps (one a REF cycle): the same offset gave PD = 1 after a cycle that had
decided 1 and PD = 0 after a cycle that had decided 0 (29 ps: 1 then 0; 30.2 ps:
0 after 40 ps, 1 in a rising sweep). The trip point moved with the sweep's
direction, and resolution times at the same offset differed by 2 ps.

**Cause.** A NAND SR latch hung directly on the StrongARM outputs om and op. The
input capacitance of each NAND input depends on the latch's state (the series
NMOS has its source on ground or floating), so the output that had gone low last
cycle was the lighter one and fell faster again: a decision-dependent offset.

**Fix.** Each comparator output drives one equal inverter (both inputs are high
during precharge, so both loads are the same whatever the latch holds); a NOR SR
latch takes the inverted outputs. The same sequence then decided 29 ps as 1 and
30.2 ps as 0 every time, with resolution times equal to 0.01 ps.
The peak detector uses the same arrangement (buffers, then a NAND latch on its
PMOS comparator's outputs).
