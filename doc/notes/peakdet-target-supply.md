# Peak detector: the amplitude target moves with the supply

**Seen.** Detectors bench (`detectors.measure`, deck `peakdet_trip.sp`), trip point
against the AT target, nominal devices, taps set at tt:

| corner | AT = 0 | AT = 8 | AT = 15 |
|---|---|---|---|
| tt (1.80 V, 27 C) | -0.4 % | +0.2 % | -1.2 % |
| ss_hot (1.71 V, 125 C) | -4.1 % | -3.1 % | -4.6 % |
| ff_cold (1.89 V, -40 C) | +3.5 % | +4.0 % | +2.7 % |

**Cause.** The followers' gate bias VB and the 16 taps come from one resistor ladder
across VDD, so the tap-to-VB offsets that set the target scale with the supply:
-5 % at 1.71 V, +5 % at 1.89 V. With the ladder's top held at a fixed 1.8 V in a
scratch copy, the detector alone (same followers, equal replica current) needed
taps within 0.4 to 9 mV of the tt ones over the corners (at most 1.7 % of the
target; see the note on the replica current): the supply is most of the spread.

**Fix.** Not done in this block. The plan has no supply-independent voltage: the
bias block's currents move 10 to 20 uA over the corners and the tank regulator's
1.3 V is made from them. A bandgap-referred current (or voltage) into the ladder,
with the ladder's resistors of the same kind, would leave the detector's own 2 %.
Until then the amplitude loop settles about 3 % low at ss_hot and 4 % high at
ff_cold before its tail step.
