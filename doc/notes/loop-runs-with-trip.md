# Loop runs with the trip

The loop bench measures the detector's trip with the real dividers driving it and
REF from the bench's driver, places REF's aligned edge at that trip, and judges lock
over the last 12 cycles against it (no run of more than 4 equal PD, abs(sum PD)
<= 4, mean of FB - REF - trip within 1 ps, peak within 2D + u + 0.5 ps).

**First 40-cycle run (loop --full, tt, 2026-12-22 01:47).** Trip -2.83 ps (bracket
0.47 ps), D 1.23 ps, u 1.12 ps, band 4.07 ps. The loop locked by the test above
(runs of 4, sum -2, mean +0.40 ps, peak 2.49 ps) with 16.17 mW, slewed the step at
1.46 ps a cycle and settled into the band 11 cycles after it. The bench still
failed: REF's aligned edge met FB 4.69 ps off the trip. The latency run measured
the DCO 0.84 MHz slow at CF 28, the trim moved the code to CF 25, and the faster
DCO brought FB's first rise about 2.7 ps earlier over the 10.1 ns restart latency;
the three fine units that switched off at the start kicked the tank for the rest.
Fix: when the trim moves the integer part, the latency run is repeated at the new
code and REF's delay is taken from it (loop.py, main). The run took 44 minutes
(loop 1937 s), over the 40 minutes the work allows.

**Lock runs (loop, 2026-12-22 02:32, three corners at once with a fourth bench).**
17 REF cycles on transistors from the settled state, 4 to settle and 12 judged:

| corner | trip | D, u | mean, peak (band) | PD run, sum | power | bench time |
|---|---|---|---|---|---|---|
| tt | -2.83 ps | 1.23, 1.12 ps | -0.39, 2.74 ps (4.07) | 3, 0 | 16.17 mW | 2268 s |
| ss_hot | -1.10 ps | 1.14, 1.04 ps | -0.02, 2.78 ps (3.82) | 4, 2 | 15.38 mW | 1808 s |
| ff_cold | -4.97 ps | 1.30, 1.01 ps | -0.35, 2.81 ps (4.11) | 3, 0 | 17.32 mW | 2808 s |

Each locked, with no cycle gained or lost, REF's aligned edge within 0.6 ps of the
trip and the free-running error 1.3 to 7.7 kHz.

**Second 40-cycle run (loop --full, tt, 2026-12-22 02:32, beside the lock runs and a
CI run).** With the repeated latency run REF met FB 0.08 ps off the trip. Locked
before the step and over the last 12 cycles (runs of 3, sum 0, mean -0.35 ps, peak
2.29 ps), 16.17 mW, the step slewed at 1.19 ps a cycle and settled into the band 15
cycles after it. The bench took 3506 s (loop 2113 s) with up to nine simulations on
the machine, so it stays `make loop`; the loop bench runs the lock run.
