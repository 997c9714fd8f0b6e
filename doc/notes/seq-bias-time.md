# Sequencer: BIAS ended before the tail DAC had settled at ss_hot

**Failure.** The start-up run (part 1, from EN, on 4584185) puts the tail DAC's
current within 1 % of its end 1.05, 1.36 and 0.81 us after EN at tt, ss_hot and
ff_cold, and the core releases its vgf precharge at 1.24, 1.77 and 0.88 us. BIAS
lasted 100 REF cycles (1 us), so at ss_hot the class-B start began on a DAC still
short of its current.

**Fix.** T_BIAS is 200 cycles (2 us): 47 % over the slowest DAC time and past every
release. T_CLASSB (2 us) covers the class-B start (its amplitude at 90 % within
about 25 ns of a settled DAC) and T_CLASSC (2 us) the class-C gate bias (0.21, 0.39
and 0.13 us with the lvt class switch, note on the class-C gate switch). The logic
bench on the tt plant then gives a cold start lock in 26.3 us and 31.6 us through
the class-B fallback (run of tb/run_logic.py on this change); the model's cold
start in the blocks bench carries the same times. The design holds T_BIAS = 200.
