# rtl: ACQUIRE trapped around the fine bank's rail

**Failure.** Three cases of the logic bench failed. Started two bands off (about
22 MHz), ACQUIRE slipped cycles for 4000 cycles without locking or stepping a band
(far_band_start). At +12 MHz with relock off, the loop went on slipping after
1000 cycles, and enabling relock gave no band step in 2000 cycles (relock_enable).
From +9 MHz at CF 32, the integrator rested 256 cycles at its top rail, a band step
followed, and lock came after 1282 cycles against the acquisition budget of 1000
(start_9mhz).

**Cause.** A band step needed 256 cycles with the integrator at a rail. Beyond the
fine bank's reach the detector's sign wraps once the phase passes half a cycle, so
the integrator leaves the rail at every slip and swings across the bank, and after
the first slip it stays under 256 cycles at a rail. Within reach the opposite happens. From +9 MHz the
high gear reaches the top rail with about 1.1 ns of phase to give back, and the
rail is only 1.4 MHz past the target. PD then holds one sign for about 260 cycles
while the phase unwinds, which the sequencer read as a target beyond the rail.

**Fix.** In ACQUIRE hawtc_lock keeps the lead of FB over REF from the FB count it
already has, starting at the first FB edge after the divider's restart. While FB is
more than half a cycle ahead or behind, the filter takes its sign from the lead
instead of PD. A loop beyond reach therefore holds its integrator at the rail that
the count points to. The sequencer steps a band after 256 cycles at a rail once FB
has slipped a cycle toward it, or after 512 cycles there without a slip. The second
rule is needed because a target 0.1 MHz past the rail takes up to 16000 cycles to
slip. With the slip rule alone, starts at +-10.5 MHz neither locked nor stepped in
8000 cycles. All 22 cases of the logic bench pass (run of 2026-12-22):

| case | before | after |
|---|---|---|
| start_9mhz, +9 / -9 MHz | lock after 1282 / 770 cycles | 770 / 770 cycles |
| far_band_start, +2 / -2 bands | no lock in 4000 cycles | lock on the nearest band |
| relock_enable | no band step in 2000 cycles | band step 1 cycle after enabling relock |
| rail_band_step, +12 / -12 MHz | lock after 1618 / 1669 cycles | 1539 / 1541 cycles |

A sweep of the starting error on the bench's plant, which is not a bench case, went
from 8 to 14 MHz each way. Every start locked within 1541 cycles. Starts up to 9.5 MHz
locked without a band step, and starts from 10 MHz locked after one band step.
