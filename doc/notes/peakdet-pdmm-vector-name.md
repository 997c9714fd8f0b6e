# pdmm bench: a control variable hid the AHI waveform

**Seen.** The first pdmm runs printed an offset of +3.4 % at tt, nominal devices,
with "upper limit 4360 should be 1615" warnings at every step of the search.

**Cause.** The search stored AHI's last value with `let ahi = v(ahi)[n - 1]`, which
overwrote the node's vector with a one-point copy, so every later step read the
first step's value.

**Fix.** Control variables take names that no node has (vahi). The deck's tests run
the search on stand-in cells with a known trip.
