# Peak detector: IREF_PD times a resistor is no fixed voltage

**Seen.** Operating points of `hawtc_bias` driving the detector's mirror input, at
the three corners: IREF_PD is 15.0, 15.5 and 15.2 uA at tt, ss_hot and ff_cold, so
IREF_PD times a res_high_po moves +21 % at ss_hot and -13 % at ff_cold. Taps made
from that product alone would have moved the target four times as far as the
supply did.

**Cause.** The beta multiplier holds its current, not its current times a
resistor: I ~ 1 / (mobility RS^2), and the resistor's corner and temperature
drift pass straight into I R (res_high_po itself moves +17 % and -14 % between
these corners).

**Fix.** The product is used only as a share of the tap current, against the
ladder's own current from VDD, which moves the other way over the corners (see the
note on the target and the supply).

**Now.** The ladder takes no current from IREF_PD. Its current is a copy of a
bandgap-type current inside the block, a ratio of like resistors times a voltage
that holds over the supply (note on the target and the supply).
