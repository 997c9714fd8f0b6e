# Coarse bank: instance multiplier did not reach the MIMs

**Failure.** The first coarse bank weighted its bits with `m=2^i` on the unit
subcircuit instance. In `bank_cv_coarse` at tt the bit steps came out as 7.9,
6.1, 3.6, 0.6, -3.2 and -9.2 fF (bit 0 to bit 5), and code 0 measured 65.9 fF
instead of about 17 fF.

**Cause.** ngspice 45 hands an instance's `m` down to the transistors inside
the unit (their `m` became 2^i) but not to the capacitor inside the kit's
`sky130_fd_pr__cap_mim_m3_1` subcircuit, one level further down: every bit had
one MIM pair and 2^i switches' worth of parasitics, so the higher bits lost
capacitance when turned on.

**Fix.** The unit takes a parameter `U` (unit cells in parallel) and gives it
to every device as `m={U}`, MIMs included; bit i is instantiated with `U=2^i`.
`bank_cv_coarse` at tt (final sizes) gives bits of 10.60, 21.19, 42.39, 84.78,
169.56 and 339.11 fF (1, 2.000, 4.000, 8.000, 16.00, 32.00 LSB). The bit drivers
use the same parameter name.
