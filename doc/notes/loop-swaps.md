# Loop swaps: behavioural views to transistors, one block at a time

The loop bench (`python3 benches/hawtc_bench.py loop --corner tt --behav LIST`)
takes the blocks named in LIST from circuits/behavioural/ and the others from
circuits/ as transistors. Each row is one run of the whole loop at tt: presets from
dco.find_presets on that netlist, the fine code trimmed in the loop deck's latency
run, 40 REF cycles closed in the step gear with the 20 ps REF step at cycle 12.
"Phase error" is the largest |FB rise - REF rise| over the last 12 cycles; lock
needs it within 3 ps, no run of more than 4 equal PD and |sum PD| <= 4. Times are
wall-clock seconds of the whole-loop transient alone (one ngspice thread).

| # | transistor blocks | --behav | locked | phase error (ps) | PD run, sum | slew (ps/cycle), settle (cycles) | loop run (s) | when |
|---|---|---|---|---|---|---|---|---|
| 0 | none | all | 1 | 2.47 | 4, 2 | 1.02, 17 | 153 | 2026-12-21 18:58 |
| 1 | bias | all,-bias | 0 | 4.85 (cycle 29, still slewing; within 1.4 from cycle 33) | 5, 4 | 1.02, 19 | 182 | 2026-12-21 19:04 |
| 2 | bias, clkbuf | all,-bias,-clkbuf | 1 (1 before the step) | 2.94 | 3, 2 | 1.02, 17 | 178 | 2026-12-21 19:08 |
| 3 | + div2_cml | all,-bias,-clkbuf,-div2_cml | 0 (1 before the step) | 3.46 (cycle 29, still slewing; within 2.3 from cycle 30) | 4, 2 | 0.99, 18 | 229 | 2026-12-21 19:13 |
| 4 | + div16 | all,-bias,-clkbuf,-div2_cml,-div16 | 0 (0 before the step) | 30.2: held at -27 +- 2 ps (FB early), PD alternating | 3, 0 | none, none | 727 | 2026-12-21 19:28 |
| 5 | bias, clkbuf, div2_cml, bbpd (div16 behavioural) | all,-bias,-clkbuf,-div2_cml,-bbpd | 0 (0 before the step) | 19.8: PD = 1 in every cycle while FB went from 0 to 20 ps late | 12, 12 | 0.94, none | 263 | 2026-12-21 19:37 |
| 6 | bias, clkbuf, div2_cml, peakdet (div16, bbpd behavioural) | all,-bias,-clkbuf,-div2_cml,-peakdet | 0 (1 before the step) | 2.47, but 6 PD = 0 in a row (cycles 30 to 35) | 6, -4 | 1.29, 15 | 378 | 2026-12-21 19:51 |
| 7 | + dco_core | all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core | 0 (0 before the step) | 8.64: FB 7 ps late with CP at 0 for the last 20 cycles | 12, -12 | 2.30, none | 390 | 2026-12-21 19:58 |
| 8 | none (check of the settling run, below) | all | 1 (1 before the step) | 2.92 | 4, 0 | 1.02, 17 | 147 | 2026-12-21 20:05 |
| 9 | bias, clkbuf, div2_cml, peakdet, dco_core (settled start) | all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core | 0 (0 before the step) | 3.75 (cycle 40; the limit cycle runs from -0.9 to +3.8 ps) | 4, 2 | 1.08, none | 475 | 2026-12-21 20:21 |
| 10 | + coil | all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core,-coil | 0 (1 before the step) | 4.14 (cycle 29, still slewing; within 2.8 from cycle 31) | 7, 6 | 0.93, 19 | 445 | 2026-12-21 20:37 |

Row 1 fails the judgement only because the step's slew reaches into the last 12
cycles: the loop slews 1 ps a cycle and needs about 20 cycles for the 20 ps step,
where the bench leaves 17 (HAWTC note, The lock window catches the end of the
step's slew). From row 2 on the bench also prints locked_before_step, the same test over cycles 2 to 11.

Rows 1 and 2 started every node but the DCO's from an operating point taken with the
logic's bridges at 0 (EN = 0, codes 0): the transistor bias started up from off
after t = 0. From row 3 the operating point has the logic's reset outputs as DC
sources (EN = 1, RSTN = 0, the preset codes).

Row 4: the loop holds, but 27 ps off. The transistor divide-by-16 puts FBB's fall
56 ps after FB's rise (FB 25.171 ns, FBB 25.227 ns, FB - FBB crosses zero at
25.202 ns; loop_latency deck, tt, the row-4 netlist), and the detector, behavioural
here as in the transistor view, compares FB with FBB. The loop settles where FB - FBB
crosses zero at REF, 31 ps after FB's own crossing, which the bench measures
(HAWTC note, Transistor divide-by-16: FBB 56 ps behind FB). The swaps go on from
row 3 with the behavioural divide-by-16 until that is mended.

Row 5: the transistor detector trips about 27 ps late (its own bench: the trip point
moved from about 29 to 27 ps late; HAWTC note, BBPD: the comparator hung when FB or
FBB reached a rail during evaluation). It read FB as early for all 40 cycles while
the loop pulled FB from 0 to 20 ps late, still short of the trip point
(HAWTC note, Transistor BBPD trips 27 ps late). The swaps go on from row 3 with the
behavioural detector and divide-by-16.

Row 6: the phase error stayed within 2.5 ps over the last 12 cycles, but after the
slew the loop sat 1.2 to 2.5 ps late for six cycles with CP at 0 (the fastest
setting), returning at about 0.3 ps a cycle instead of 1: the DCO ran about 200 kHz
slow over those cycles (the slew before it was 1.29 ps a cycle, faster than the
step gear's 1.0). The run records neither TAIL nor AT, so whether the logic moved
TAIL on the transistor detector's AHI is not known from it.

Row 7: the transistor core ran about 400 kHz slower in the closed loop than in the
latency run that trimmed its code, more than the step gear's 320 kHz: with CP at 0
from cycle 5 the phase error stood still at +3 ps, the step's slew ran at 2.3 ps a
cycle, and the loop ended 7 ps late (HAWTC note, Transistor DCO drifts after its
initial condition). From row 8 every run starts from a 153 ns settling run in reset;
row 8 repeats row 0 that way. The tank regulator's swap (after row 7) stopped in
dco.find_presets: "CF 43..49 at CC 48 do not bracket 3.2e+09 Hz (3.19936e+09 ..
3.19742e+09)"; the runs after it were stopped.

Row 9: with the settled start the transistor core's loop slews 1.08 ps a cycle and
holds PD's pattern (runs of at most 4, sum 2), but its limit cycle spans -0.9 to
+3.8 ps and twice passes the 3 ps bound (3.25 ps at cycle 9, 3.75 ps at cycle 40).
The record holds the TAIL code from this row on: 40 in every cycle.

Row 10: with the transistor coil as well, the loop held -1.4 to +1.7 ps before the
step (locked_before_step = 1) and -1.2 to +2.7 ps after the slew, which at
0.93 ps a cycle ended at cycle 31, inside the lock window (HAWTC note, The lock
window catches the end of the step's slew).

After row 10 the coarse bank's swap (--behav all,-bias,-clkbuf,-div2_cml,-peakdet,
-dco_core,-coil,-dco_coarse) stopped in dco.find_presets: "CF 25..31 at CC 34 do
not bracket 3.2e+09 Hz (3.1998e+09 .. 3.19781e+09)", as the tank regulator's did
after row 7: the band the DCO deck's bit model picks is off by more than its
bracket.
