# Coarse bank: bias PMOS over 1.95 V right after a turn-off

**Failure.** `bank_cv_coarse` at tt, over the whole run including the code
edges, found 2.35 V between two terminals of a coarse unit's devices (1.81 V
in the settled part of every code). The bias PMOS had its n-well at VDD.

**Cause.** A unit that turns off leaves its bottom plate at 0 V, and the
switch's channel charge pushes it lower; the MIM then couples about 80 % of
the tank swing onto it, so for the first nanoseconds the plate swings to about
-0.55 V. The PMOS's drain (the plate) to n-well (VDD) reached 1.8 + 0.55 V, and
at ff_cold it would be more.

**Fix.** The PMOS's n-well is tied to its source, the tank node. The plate
follows the tank node through the MIM, so drain to well is the MIM voltage
(1.3 V plus the injected charge), and the well to gate is at most the tank
peak. `bank_cv_coarse`, largest voltage over the whole run with the code
edges: 1.840 V at tt, 1.895 V at ss_hot, 1.931 V at ff_cold (settled: 1.812,
1.750, 1.898 V). The drain junction now sits across the MIM, which raised the
LSB by 3 %; the MIMs were trimmed back (see "Coarse bank: first LSB short by the
off-state remainder").
