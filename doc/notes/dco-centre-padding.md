# DCO: first padding capacitor put the range's centre 92 MHz low

**Failure.** With the tank padding capacitor of hawtc_dco_core at two
antiparallel 16 x 16 um MIMs (about 1.08 pF differential), the centre code set
(CC = 31, CF = 32, CP = 16, class-C, tail code 40) ran at 3.108 GHz instead of
3.2 GHz (dco_tune.sp through dco.measure, tt, real banks, divider, buffer,
peak detector and bias on the tank).

**Cause.** The padding was first sized against ideal stand-in banks, whose off
state adds no capacitance; the real banks' off-state and switch capacitance and
the loads' input capacitance add about 98 fF differential at the centre.

**Fix.** 2 x 15.2 x 15.2 um gave 3.2066 GHz at tt; 15.25 um takes off the last
6.6 MHz. The padding is re-sized the same way whenever a bank or a tank load
changes: every 1 fF differential moves the centre by about 1 MHz.

**Junctions.** With ad, as, pd and ps on every transistor of the core, the pair's
drain junctions put the centre at 3.1844 GHz, 15.6 MHz low (dco.measure, tt). The
padding went from 15.35 to 15.22 um square, which gave 3.2004 GHz at tt with the
cascoded tail. A doubled pair, since reverted, needed 14.39 um for 3.1988 GHz. The
design holds 15.22 um.
