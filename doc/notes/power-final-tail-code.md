# Power: the row read the loop at tail code 40, the chip sits at 42

**Failure.** Row power read 25.82 mW at tt (clean-clone CI run of e4bee99): the
transistor loop's 14.52 mW at its preset tail code and the flow's 11.30 mW for the
logic. The loop bench presets the DCO deck's tail code, 40, while the logic's cold
start ends at code 42 at tt (`blocks`, amplitude 0.896 V there). At 42 the analog
part draws about 0.3 mW more, so the chip in lock took about 26.1 mW against the
specification's 26 mW.

**Cause.** The bench's stand-in for the amplitude loop. The transistor loop runs
from presets near lock, and its tail preset was the DCO deck's default code, not the
code that the amplitude control ends at.

**Fix.** The blocks bench's final-amplitude run now holds the final codes and then
code 40 at the same coarse, fine and class, and prints the supply power that the
final code adds (`power_tail_step_mw`, the DCO deck's supplies: core, regulator,
loads and bias). The project row power_tail_step carries it at tt, and the goal
power_at_final_tail_mw adds it to row power and holds the sum to 26 mW.

The logic then had to give the margin back. 384 of its 950 flip-flops were the
filter's 32-entry delay line of the integrator, which shifted on every acting cycle
in lock and is read only at the high-to-low gear shift. The filter now loads the
integrator at the shift with the mean of the last whole block of 32 acting cycles
(a block sum, a count and the last block's sum). The shift comes after a lock window
of 256 cycles in the high gear, and the logic bench gives the same figures with the
block mean (23 cases, none failing, lock at 26.48 us, shift peak 4.48 ps). The
flow's estimate went from 11.30 to 7.65 mW (6571 to 5289 cells), and setup slack
from -12.25 to -11.78 ns at the slow corner.

**Now.** Row power at tt reads 22.20 mW, the transistor loop's 14.55 mW at its
preset code 40 and the logic's 7.65 mW (`loop` at tt on b9872d6, 2026-12-25). The
final code 42 adds 0.36 mW (`power_tail_step_mw`, `blocks` at tt on 3ed0703), so
the goal power_at_final_tail_mw reads 22.56 mW against 26. Both runs shared the
cores with the crossings' runs.
