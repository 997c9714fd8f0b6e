# div2_cml: a load drawn unequal for the simulator

**Seen.** Each latch of hawtc_div2_cml had its second load resistor 2 % longer
(3.06 um against 3 um) only so that transients would leave the balanced
operating point. Silicon would carry that designed offset into Q1, Q2 and on to
D2 and D2B.

**Cause.** The start-up problem of div-cml-balanced-start was solved in the
product circuit rather than in the benches.

**Fix.** Equal loads (3 um both). Every deck that needs the divider to run
forces the master latch into one state at the operating point,
`.ic v(<inst>.Q1)={vdd} v(<inst>.Q1B)={vdd-0.4}`, in div_latency.sp,
div_steps.sp and bbpd_trip.sp. The trip deck needs it most, because its phase run
and its sweeps must find the divider in the same one of its two phases. With
equal loads and no initial condition the divider still left the balanced state
within about 1 ns in the divider bench and the DCO deck, broken only by rounding
and the divide-by-16's unequal loads on D2 and D2B. Nothing should rest on that.

**Run.** Divider bench (`benches/hawtcbench/divider.py`), 3.2 GHz, 0.9 V:

| corner | restart latency | worst of 4 phases | ratio | fmax | span |
|---|---|---|---|---|---|
| tt | -0.052 ns | 0.104 ns | 32 | 6.8 GHz | 1 |
| ss_hot | 0.056 ns | 0.213 ns | 32 | 5.2 GHz | 1 |
| ff_cold | -0.142 ns | 0.144 ns | 32 | 7.6 GHz | 1 |

At tt the 2 % loads gave the same figures to 0.1 ps of latency, and the
master latch now toggles from the first tank cycle. The detector's trip with the
real dividers (trip.py at tt, 0.9 V, centre tap 1.3 V) is -2.84 ps with equal
loads and -2.84 ps with the 2 % loads, FB in the same phase in both.
