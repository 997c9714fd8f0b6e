# Banks: the coarse step bench gave no value in CI

**Failure.** `coarse_step` ran the bank in an oscillating 1.5 nH test tank for
160.4 ns (codes 0, 31, 32 and 63, 37.6 ns each, 64 cycles counted from 10 ns into
each window) on Magic's netlist of the bank. It took over 2 minutes of CPU at tt
(table below) and did not finish within its 5 minutes under CI's load, so coarse_lsb had no value at any
corner. `signoff run signoff/hawtc_dco_coarse.toml` on 5a7135c (2026-12-24, beside
other runs, load 11 to 17 on 8 cores) ended the same way: "3 of 3 runs gave no
value" after 303 s.

**Cause.** Magic extracts every finger and unit as its own device, 768 against the
merged netlist's 66, and the transient's cost follows the simulated time at the
6.25 ps step that the frequency needs. Side by side at tt (own runs of the deck with
signoff's header, nine at once, 2026-12-24, load about 11 on 8 cores), the CPU time
was:

| deck | Magic's netlist | merged netlist |
|---|---|---|
| tank, 160.4 ns | 128.5 s | 10.1 s |
| tank, 88 ns (32 cycles from 8 ns into each window) | 76.3 s | 5.9 s |
| tank, 50 ns (16 cycles from 5 ns) | 48.8 s | 3.4 s |
| tank, 38 ns (8 cycles from 5 ns) | 39.6 s | not run |
| small signal, four codes | 9.1 s | 0.5 s |

**What the step needs.** One tank run of 260 ns on the merged netlist at each
corner, 60 ns a code, gave the settling and the counting. Against 100 cycles from
22 ns into each window, the largest error over tt, ss_hot and ff_cold was:

| settling after a code change | cycles | coarse_lsb | carry at 31 to 32 |
|---|---|---|---|
| 3 ns | 32 | 0.0019 % | 0.0079 LSB |
| 4 ns | 32 | 0.0009 % | 0.0019 LSB |
| 5 ns | 8 | 0.0027 % | 0.0025 LSB |
| 5 ns | 16 | 0.0004 % | 0.0007 LSB |
| 6 ns | 32 | 0.0003 % | 0.0003 LSB |

The bottom plates released at 31 to 32 set the settling, slowest at ss_hot; the
oscillation starts and settles within 5 ns of the kick. Two runs of one deck whose
steps fall differently differ by about 0.002 % in coarse_lsb and 0.0007 LSB in the
carry. Even the 38 ns tank deck on Magic's netlist would take about 40 s alone,
and about three times that under CI's load on a 2-core machine, near half the
bench's 5 minutes.

The merged netlist through the configuration's `extracted` key gave the step of
Magic's netlist (9.43695 against 9.43698 fF at tt with the 160.4 ns deck), but with
the key set `signoff extract` writes the configured netlist in place of Magic's, so
`make layout` fails: the merge refuses a netlist that already carries m, and on a
clean clone the extraction stops on the missing merged file. It is not used.

**Fix.** The bench measures the bank's differential admittance at 3.2 GHz, small
signal, with both tank nodes at the centre tap's 1.3 V and each code held, so every
off unit's bottom plates rest at their bias. It prints coarse_lsb and the carry at
31 to 32 as before, the capacitance and parallel resistance at codes 0 and 63 in
place of the tank's frequencies and its amplitude at code 63, and runs on Magic's
netlist. Against the 160.4 ns tank deck on Magic's netlist (own runs with signoff's
header, 2026-12-24, on the layout of 5a7135c):

| corner | tank coarse_lsb, fF | small signal, fF | difference | tank carry, LSB | small signal, LSB |
|---|---|---|---|---|---|
| tt | 9.43698 | 9.42589 | -0.12 % | 0.0459 | 0.0468 |
| ss_hot | 11.3569 | 11.3475 | -0.08 % | 0.0422 | 0.0415 |
| ff_cold | 7.74029 | 7.72326 | -0.22 % | 0.0528 | 0.0530 |

On the schematic at tt the two read 10.5847 and 10.5898 fF (-0.05 %). The tank's
0.9 V swing and its loss are not in the small-signal figure, and the difference was
not looked into further. The trapezoidal rule's frequency error in the tank is, to
first order, a fixed h^2/6L of differential capacitance (4.34 fF at 6.25 ps), so it
drops out of the step.

**Holds now.** `coarse_step` is the small-signal deck, with tests on a stand-in of
known step (`tests/test_coarse_step.py`). The bank in oscillation stays judged in
the DCO's tuning run of the blocks bench (range, overlap and fine step rows), on
the merged netlist.
