# DCO bench: device stress read at AT = 10 instead of the top amplitude's window

**Failure.** The amplitude sweep read the device stress at the lowest class-C tail
code for 1.0 V (AT = 10), and the blocks bench printed the tuning run's stress as
`stress_v`. Neither covered the amplitude loop's whole window above its target nor
class-B's fallback code, so the row could pass with the tank nodes above 1.95 V.

**Cause.** The amplitude loop stops up to a whole DAC step past its target and the
peak detector adds its offset, so the amplitude runs up to 1.10 x the target. The
tank nodes rise by about half the differential amplitude above VCT, which follows
VDD.

**Fix.** `dco.amp_sweep` interpolates the stress and the class-C crest margin at the
lowest class-C tail code that reaches 1.10 x target(AT_MAX) (AT_MAX = 8, 0.99 V),
and reads class-B's stress at its code 32. The blocks bench prints `stress_v` as the
largest of the tuning run's stress (`stress_tuning_v`), `stress_top_classc_v` and
`stress_classb_v`.

Sweeps at the centre code set on the final core gave, beside the tuning run's
stress (dco.measure):

| corner | tail code at 0.99 V | stress, class-C at 0.99 V | stress, class-B at 32 | tuning run |
|---|---|---|---|---|
| tt | 45 | 1.856 V | 1.820 V | 1.824 V |
| ss_hot | 51 | 1.755 V | 1.730 V | 1.736 V |
| ff_cold | 40 | 1.915 V | 1.910 V | 1.915 V |

At ff_cold the tank node
rises about 0.5 V per volt of amplitude, so AT_MAX = 9 (1.155 V at the window's
top) would put the class-C stress near 2.0 V. AT_MAX = 8 is the highest code that
keeps it within 1.95 V.
