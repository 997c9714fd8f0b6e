# div16: the final retiming on D2B raced the C0-clocked flop

**Seen.** With the ripple counter retimed by a C0-clocked static flop (QR) and
then by a TSPC pair on D2B, FBB fell 669 ps after FB rose (tt, 3.2 GHz): one
polarity was taken one D2 period later than the other.

**Cause.** QR changes 0.17 to 0.4 ns after a D2 rising edge (stage 0, the C0
inverter and the static flop), and D2B rises 0.31 ns after it: the D2B flops
sampled a changing QR, and its two polarities (one inverter apart) fell on
different sides of the edge.

**Fix.** QR is taken first by TSPC flops on D2 (0.625 ns after the edge that
moved it: 0.2 ns of setup at ss_hot), and only their settled outputs go to the
D2B flops. (The FB/FBB skew that remained is div16-fb-fbb-skew.)

**Run.** benches/div_latency.sp through benches/hawtcbench/divider.py, tt.
