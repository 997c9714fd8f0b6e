# Clock buffer: duty error of the self-biased chain alone

**Failure.** With each first inverter self-biased at its trip point and no duty
loop (three stages: 2/4, 3/6, 9/18 um), CK and CKB were high 46.7 to 52.3 % of
the period: worst duty errors of 2.3 % at tt, 2.6 % at ss_hot and 3.3 % at
ff_cold.
Within the 5 % limit, but fragile: changing the P/N ratio of the last two stages
to trim it moved the error at ss_hot to 9.2 % (wp 8 and 24 um), 13.6 % (last
stage wp 24 um) and 19.9 % (second stage wp 4.5 um).

**Cause.** The self-bias fixes only the first stage's crossing. The later stages'
rise and fall times differ by corner and their crossings shift with them; both
chains shift the same way, so the cross-coupling (which only makes CK and CKB
complementary) cannot remove it.

**Fix.** A duty-cycle loop: CK and CKB averaged into SK, compared with VDD / 2 by
an OTA biased from IREF_BUF, integrated on VB, which trims the first inverters
(HAWTC note, clock buffer: the duty loop's gain). Worst duty error now 0.74 %
(ss_hot) to 1.07 % (ff_cold) over 0.5 to 1.25 V and IREF_BUF of 10 to 20 uA.
What is left, up to about 1 %, is the difference between the mean of CK, which
the loop sets to VDD / 2, and its duty at VDD / 2: the edges differ in shape
(rise 39 ps, fall 28 ps, 20 to 80 %, at tt).

**Runs.** `benches/clkbuf_duty.sp` at tt, ss_hot, ff_cold (amplitude steps of
4 ns then), through `benches/hawtcbench/clkbias.py --only clkbuf`.
