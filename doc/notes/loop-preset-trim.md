# Presets trimmed in the loop's own deck

**Failure.** Presets from the DCO deck ran the loop away. The first whole-loop run on the behavioural views (loop, tt, all
behavioural) never locked: the phase error went from 0 to -46 ps over 40 cycles with
CP pinned at 32, the step gear's whole slowing range. dco.find_presets had put CF = 32
at 3.199684 GHz, but the loop deck's own open-loop run (loop_latency) measured
3.200522 GHz at the same codes: 840 kHz fast, where the step gear holds only
+-320 kHz and its integral step (ki_lo) moves 0.4 kHz a cycle.

**Cause.** The trapezoidal rule lowers a tank's frequency by about (w h)^2 / 12,
2.7 MHz at 5 ps steps. The loop deck takes shorter steps than the DCO deck (edges of
the dividers, the detector and the logic's bridges), so the same codes run faster.
Any deck's frequency is that deck's: a preset needs to be good to about 100 kHz.

**Fix.** The loop bench keeps the DCO deck's presets for the band and its fine step,
measures the DCO in the loop deck's latency run (codes held, CF at the preset integer
part, from 2 ns to 31 ns), and sets CF and its 12-bit fraction from that frequency;
when the integer part moves it repeats the latency run once at the new code. The
next run measured 3.200195 GHz at CF 33, trimmed to 33 + 2351/4096, and the loop held
its phase within a few ps before the step (loop, tt, all behavioural).
