# BBPD: the comparator hung when FB or FBB reached a rail during evaluation

**Seen.** Deck `bbpd_sweep.sp`, tt, FB 29.0 to 30.0 ps late: after REF's rising edge
the comparator outputs stopped at om = 1.45 V, op = 0.78 V for the whole half
period; in the first cycle of a run they drifted over about 1 ns to the opposite
decision (om = 0, op = 1.8 V). The outputs were never VDD/2 apart, so the SR latch
kept whatever it held.

**Cause.** FB and FBB are rail-to-rail edges that go on moving after the decision
starts. Once FBB reached 0 V its input transistor was off, and the side that had to
finish falling had no path to ground; the cross-coupled pair could not regenerate.

**Fix.** An always-on NMOS (0.42/0.15, gate at VDD) between the input pair's drains,
as in a sense-amplifier flip-flop: both latch sides keep a path to ground through
whichever input is high. Afterwards every probe resolved (outputs VDD/2 apart)
within 0.11 ns even 0.003 ps from the trip point; the offset moved from about 29
to 27 ps.
