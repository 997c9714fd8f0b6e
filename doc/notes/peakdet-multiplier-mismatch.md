# Peak detector: m = 8 drew the mismatch of one unit

**Seen.** The kit's transistors and resistors draw their mismatch from their own
w, l and their parameter mult, which defaults to 1. The detector's mirror and sinks
(m = 15 and m = 8) and the bias block's outputs and core (m = 2 and m = 4) were
written with m alone, so each drew one unit's mismatch for all its copies, sqrt(m)
too much for the drawn, interleaved units.

**Cause.** In ngspice m copies the devices of a subcircuit instance, but the kit
reads only mult in its mismatch terms.

**Fix.** Every such kit device carries mult equal to m. Nominal runs are unchanged.
