# rtl: lock declared while the loop slipped cycles

**Failure.** In the logic bench's case far_band_start, ACQUIRE started from preset
codes two bands above the nearest one (about 22 MHz slow, beyond the fine bank's
reach). LOCK rose on band 33 with the fine code at 16, although the tank was still
about 15 MHz off, and the sequencer went to LOCKED. Loss of lock followed 56 cycles
later on the integrator's rail.

**Cause.** The lock window tested abs(sum PD) and the integrator's movement only. At a
large frequency error the detector's sign wraps with the phase every few hundred
cycles, so the PD sum over 256 cycles stays near zero, and the high gear's integrator
swings about a mean that can stay within 2 units between the window's ends.

**Fix.** hawtc_lock also counts FB edges over the window with the Gray counter it
already has for cycle slips: a window qualifies only with one FB edge a REF cycle
(window - 1 edges between its first and last capture). Lock times of the bench's other
cases did not move (cold start 25.33 us at the model case). far_band_start still failed then, because the loop could not pull in from 22 MHz;
the note on the acquire rail trap gives its fix.
