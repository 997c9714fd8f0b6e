# DCO: device stress over 1.95 V at ff_cold with one tail code over the range

**Failure.** dco.measure with every code set at tail code 40 gave stress_v =
2.03 V at ff_cold (tank node TN to VSS, at CC = 0, CF = 0, CP = 0: amplitude
1.37 V differential peak, VCT 1.365 V); the same bench gave 1.91 V at tt
(amplitude 1.25 V at CC = 0) against 0.89 V at the centre code set.

**Cause.** At one tail code the amplitude grows towards the top of the range
(Rp = Q w L rises with frequency and the coarse switches' loss falls with fewer
of them on): 0.69 V at CC = 63, 0.89 V at the centre, 1.25 V at CC = 0 at tt. The
tank node's peak is VCT plus half the differential amplitude, and VCT tracks
VDD (13/18 of it), so ff_cold adds 65 mV. The amplitude loop never runs the top
of the range at the centre's code: it settles the tail where the amplitude meets
AT (0.90 V).

**Fix.** The bench stands in for the amplitude loop: the top of the range is
measured at tail code 29 (0.86 V at tt), the centre at 40, and class-B at its own
code 32, since class-B gives about 12 % more amplitude than class-C at one code
(1.00 V against 0.89 V at tail 40, tt). The sequencer's class-B tail code must not
exceed 32 for the same reason (reported to the logic). The re-run gave stress_v
1.825 V at tt, 1.739 V at ss_hot and 1.917 V at ff_cold (dco.measure), the worst
pair now a coarse unit's plate against its pull-up's well at VDD.
