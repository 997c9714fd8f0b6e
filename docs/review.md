# HAWTC review table

Each finding of the plan's design review (HAWTC design review of the architecture,
R1 to R12) and each case of the second review of the plan (S1 to S5), with the test
or run that answers it and its state. States: **answered** (the named test or run
exists, ran, and shows the fix works), **open** (the test or run exists and does not
yet pass; on `signoff/pending`), **not built** (the part that answers it comes with a
later piece of work; on `signoff/pending`). A figure here names the run that made it.

## Design review of the plan (R1 to R12)

| # | finding | test or run | state |
|---|---|---|---|
| R1 | the ~40-cycle transistor loop could not show lock or a 20 ps step | `loop` bench (`python3 benches/hawtc_bench.py loop`): presets in reset through `hawtc_cosim`, DCO from `.ic`, REF delayed to meet FB, step gear; rows lock_typical, lock, step_slew, step_settle | open: the bench runs as the finding asks (presets through the cosimulation wrapper, `.ic` from a settled run in reset, REF meeting FB within 0.03 ps at tt, step gear): the loop settles, slews the step at 1.15 ps a cycle and holds a limit cycle, but about a point 2.7 ps off at tt and 3.0 ps at ss_hot, so the lock test's 3 ps fails (4.50 and 3.91 ps; loop runs of 2026-12-21). Cause and fix: note loop-bbpd-offset-real-edges. Rows lock_typical and lock on `signoff/pending`; step_slew and step_settle wait for the model |
| R2 | proportional unit sized from the whole jitter budget | `blocks` bench prints `prop_unit_khz` at each corner (target about 20 kHz, spread at most 1.5:1); row bandwidth and the model's sigma_t come with the model | open: the unit is sized at 24 kHz (note loop-step-gear-slew): 24.3 kHz at tt, 19.6 at ss_hot, 31.8 at ff_cold (blocks, tail code 40 at every corner, so the amplitude differs by corner: 0.77 to 1.05 V); the spread, 1.62:1, is over the plan's 1.5:1 at that fixed tail code (the bank alone on its test tank at 0.9 V: 1.13:1, bench bank_cv_prop); it is judged again at the amplitude loop's code when that exists. Row bandwidth waits for the model |
| R3 | band-search sign biased by the divider's restart latency | `blocks` bench prints `restart_latency_ns` at each corner (divider bench); the `loop` bench measures it again in its preliminary run; the cocotb case with the latency comes with the band search | answered for the divider: restart latency -0.052 / +0.056 / -0.142 ns at tt / ss_hot / ff_cold (blocks, ideal tank drive), within 0.4 ns; the band-search case comes with the band search (on `signoff/pending`) |
| R4 | binary search only brackets the target; fallback skipped the band check | cocotb cases sweeping the target across a band, on fallback too | not built: band search and sequencer come with the next issue |
| R5 | a one-band check could not absorb the class-B to class-C shift | `blocks` bench prints `classb_shift_mhz` at each corner; the cocotb 4-band-shift case comes with the band check | measured: class-B minus class-C -0.25 / -0.14 / -0.88 MHz at tt / ss_hot / ff_cold (blocks, centre codes, tail 40 and 32), far inside the check's +-4 bands; the cocotb case comes with the band check |
| R6 | acquisition overran its budget | row lock_time and a cocotb case from a 9 MHz error | not built: model and sequencer come with the next issue |
| R7 | the gear shift left an error the low gear could not hold | `hawtc_lf`'s shift loads the integrator with its 32-cycle mean at a PD sign change: RTL bench case in `tests/test_rtl.py`; the model case comes with the model | answered in RTL: `tb/hawtc_lf_tb.sv` (in `tests/test_rtl.py`) checks the shift at a PD sign change and the 32-cycle mean load against its reference model; the model case comes with the model |
| R8 | loss of lock fired on an ordinary reference phase hit | cocotb cases (20 ps step keeps lock; 2 MHz jump raises loss of lock) | not built: lock detector comes with the next issue |
| R9 | AHI made and sampled on the same REF edge | peak-detector deck in the `blocks` bench prints `ahi_setup_ns` (AHI settled at least 5 ns before the logic's edge); row amplitude_class comes with the amplitude control | answered: `hawtc_peakdet` has the StrongARM, SR latch and a flop on REF's falling edge; AHI settled 4.76 / 4.68 / 4.82 ns before the logic's rising edge at tt / ss_hot / ff_cold (blocks, deck peakdet_r9; the flop's clock-to-output is the rest of the half period); row amplitude_class waits for the amplitude control |
| R10 | class-C with the centre tap at VDD overstressed thin oxide | `hawtc_tankreg` holds the centre tap at 1.3 V; `blocks` bench prints `stress_v` (row device_stress) | answered: centre tap 1.304 V at tt (bench dco_tankreg); stress_v 1.825 / 1.739 / 1.916 V at tt / ss_hot / ff_cold (blocks), row device_stress met; AT is held at 10 for the highest amplitude (S4) |
| R11 | MIM spread understated, tank loads left out | every DCO deck of the `blocks` and `loop` benches hangs the real `hawtc_div2_cml`, `hawtc_clkbuf` (100 fF on CK and CKB) and `hawtc_peakdet` on the tank; rows band_overlap, fine_step_low, fine_step_high at every corner; after extraction comes with the drawn banks | answered on schematics: the DCO deck carries the real divider (4.9 fF a node), buffer (5.4 fF) and peak detector (7.0 fF); band overlap 49.1 / 39.0 / 57.3 %, fine step 295.9 to 354.4 kHz over the corners (blocks); extraction comes with the drawn banks (on `signoff/pending`, bank_layout) |
| R12 | two ports had no driver | EN is an output of `hawtc_ctrl` (the loop deck's bias EN comes from the cosimulated logic); relock enable is a register bit; `verilator --lint-only -Wall` in `tests/test_rtl.py` | answered: `hawtc_ctrl` drives EN from its EN register (preset 1 in reset), the loop deck's bias EN is that output; relock enable is bit 3 of CTRL; lint clean (`tests/test_rtl.py`) |

## Second review of the plan (S1 to S5)

Cases found by reading the plan and the specification (nothing was simulated in that
review). Each was read against the plan and the present design.

| # | case | held for the plan? | state and answer |
|---|---|---|---|
| S1 | the cycle-slip counter drops a good lock: FB counted over 256 REF cycles in REF's clock domain reads 255 or 257 when jitter moves the FB edge across REF at a window's ends | yes: in lock FB's edge sits within about a picosecond of REF's rising edge, so a count captured on that edge reads 255 or 257 as jitter moves FB across it | not built (hawtc_lock, hawtc_bandcnt): the rule, capture the Gray-coded FB count on REF's falling edge for both the slip test and band counting, is written in the description of the logic (header of `rtl/hawtc_ctrl.sv`); the cocotb case with FB jittered on both sides of REF is on `signoff/pending` (logic_bench) |
| S2 | ACQUIRE starts at an uncontrolled phase and can drive the integrator to the wrong rail, after which the rail rule steps the wrong way | yes: the plan restarts the divider only for band counts, and the rail rule reads the integrator's rail as the direction to step | not built (hawtc_seq): the rule, restart the divider at every entry into ACQUIRE, recentre the integrator after a band step, clamp at the rail and step a band only after a set time there, is in the description of the logic (header of `rtl/hawtc_ctrl.sv`); on `signoff/pending` (hawtc_seq) |
| S3 | the final BAND check's three plain binary decisions find the last band below the target, so a target up to a full band step above the centre, beyond the fine range, can be chosen | yes: R4's half-band offset was added to the first search only; the BAND check's three plain decisions bracket the target from below | not built (hawtc_bandcnt): the rule, all three BAND-check decisions at CF offset by half a band, is in the description of the logic (header of `rtl/hawtc_ctrl.sv`); the cocotb sweep of the tank across a whole band is on `signoff/pending` (logic_bench) |
| S4 | AT up to 15 (1.25 V) with +10 % error overstresses the core; device_stress is measured only at the default AT | yes: the plan bounds AT only by its 4 bits and measures stress at no stated AT or class | partly fixed: `hawtc_regs` holds AT at AT_MAX = 10 (1.00 V; 1.10 V with the +10 % error), a preset or a write above it is held there; the arithmetic from the measured VCT and bank stress is in the register file's comments; bench `tb/hawtc_regs_tb.sv` in `tests/test_rtl.py` checks every AT code. The `blocks` bench's stress_v includes the class-B segment at the class-B tail code; the direct measurement at the highest allowed amplitude needs the amplitude control and is on `signoff/pending` (stress_at_max_at) |
| S5 | the power row leaves out the logic's 2.0 mW | yes: the loop's logic runs in Verilator and draws nothing from the deck's supply | fixed: the `loop` bench adds the logic's power to power_mw before the row judges it, and prints both parts (analog_power_mw, logic_power_mw); until the flow estimates it, the logic's part is the plan's 2.0 mW budget (HAWTC architecture, Budgets), the flow's estimate is on `signoff/pending` (flow) |
