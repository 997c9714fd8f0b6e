# DCO core: class-B switch at a length the kit does not model

**Failure.** The first class-B switch of hawtc_dco_core was a pfet_01v8_lvt of
4 / 0.15 um; ngspice stopped with "could not find a valid modelname" on
xcore.xswb (scratch DCO deck, tt).

**Cause.** The kit bins pfet_01v8_lvt from L = 0.35 um; there is no model at
0.15 um.

**Fix.** 4 / 0.35 um. The switch only charges the gate bias node, so the longer
device costs nothing that matters.
