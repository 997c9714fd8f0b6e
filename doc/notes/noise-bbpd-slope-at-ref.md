# Noise: the detector's noise read at the slope of its inputs at REF's edge

**Failure.** The blocks bench at ff_cold on de52f53 gave the detector's input noise
as 1.53 ps, against 0.13 ps at tt, and with it a low-gear bandwidth of 0.66 MHz,
under the bandwidth row's 1 MHz.

**Cause.** The pair's noise voltage was turned into time at the slope of
fbd - fbbd at REF's crossing. With FB on REF at the pins, the input inverters put
the difference's zero crossing 64 to 100 ps after REF's edge, where the comparator's
late aperture decides. At REF's edge the difference was still in the foot of its
edges: 0.43 V/ns at ff_cold, 8.8 V/ns at tt.

**Fix.** The slope is read at the difference's own zero crossing near REF's edge:
a shift of FB moves the difference rigidly in time, so this is the slope at which
the pair decides with FB at the trip. noise.bbpd_noise gives 21.1, 17.5 and 23.7 V/ns
and a detector noise of 0.106, 0.143 and 0.078 ps at tt, ss_hot and ff_cold (runs
of the function alone on 4584185 with this change). The bench holds this reading
now.
