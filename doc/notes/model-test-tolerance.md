# Model: the jitter tests passed with a factor of 2 missing

**Failure.** With the factor 2 removed from the jitter integral (sigma_j =
sqrt(integral of L) / (2 pi f0) in place of sqrt(2 x integral)), every test of
`tests/test_model.py` still passed. So did copies of the model that took the
reference at N instead of N^2, halved the dividers' noise, wrote H as G / (1 - G),
doubled the DCO's jitter over a period or dropped the DCO's noise from the time
domain.

**Cause.** `pytest.approx` keeps an absolute tolerance of 1e-12 unless told
otherwise. Every jitter in seconds is below it, so the comparison held for any
value. The phase noise by source had no test with a known answer either.

**Fix.** Comparisons of values in seconds set `abs=0` or are made in ps. New tests
check each source against its closed form: the reference at -140 dBc/Hz + 20 log 32
in band, the dividers' and the quantisation's white floors, the DCO and the
sigma-delta passing far out and suppressed in band, the DCO's jitter over one REF
period, and the open loop's phase of -90 degrees less 1.5 turns of f T. Each of the
broken copies above now fails a test, as do copies that swap H and 1 - H or drop
the loop's cycle of latency.
