# Peak detector: the amplitude target moves with the supply

**Seen.** Detectors bench (deck `peakdet_trip.sp`), trip at AT = 8 against the
target, nominal devices, taps set at tt: +0.2 % at tt, -3.1 % at ss_hot and +4.0 %
at ff_cold (AT = 0 and 15 alike).

**Cause.** The followers' gate bias VB and the 16 taps came from one resistor
ladder across VDD, so the tap-to-VB offsets that set the target scaled with the
supply: -5 % at 1.71 V, +5 % at 1.89 V. With the ladder's top held at a fixed
1.8 V in a scratch copy, the detector alone needed taps within 0.4 to 9 mV of the
tt ones over the corners.

**Fix.** The tap current now has a second part, a mirror of IREF_PD pulled out of
VB, so that about 16 % of the tap step is IREF_PD times a res_high_po. That product
moves the other way over the corners (+21 % at ss_hot, -13 % at ff_cold), and the
trip at AT = 8 came to -0.4 %, +0.4 % and +0.5 % at tt, ss_hot and ff_cold. The
target still follows the supply at fixed process and temperature (the tap offset
moves -4.3 % and +4.5 % between 1.80 V and the corners' supplies,
`pd_supply_term_pct`): the two parts cancel over the corners only. A target free of
the supply needs a bandgap voltage, which the plan does not have, and the share of
IREF_PD brings the bias block's mismatch into the target (see that note).
