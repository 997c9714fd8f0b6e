# The behavioural detector misses REF's real edge

**Failure.** With REF from the bench's reference driver, the behavioural loop
(`make loop-behav`, tt, 2026-12-22) measured its detector's trip at +8.1 ps with a
4.9 ps bracket and did not lock: mean 1.07 ps and peak 3.81 ps against a 3.53 ps
band, a PD run of 4 and a sum of 4. A trip sweep of the same view with a 20 to 80 %
window gave -1.9 ps but the same 4.9 ps bracket, and the measured FB - REF moved in
5 ps steps.

**Cause.** The behavioural detector integrates FB's level over the window where REF
is between 1 and 99 % of VDD, which is symmetric about REF's crossing only for the
50 ps linear ramp it was written for. The driver's edge is faster and its tails
approach the rails slowly, so the window is long and lopsided; in the small
behavioural netlist the time points near REF's edge fall on the 5 ps grid, so the
decision also moves in steps of a time point.

**Fix (not yet made).** Decide on FB's level at REF's crossing of VDD/2 with a
breakpoint there, and measure the view's trip again with the trip bench. Until then
the behavioural loop is listed in `signoff/pending` (loop_behav_detector); the
transistor loop does not use this view.
