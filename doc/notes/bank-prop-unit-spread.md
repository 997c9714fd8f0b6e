# Proportional bank: the unit spread 1.62:1 over the corners

**Failure.** The blocks bench gave a proportional unit of 24.4 kHz at tt,
19.5 kHz at ss_hot and 31.6 kHz at ff_cold (tail code 40, clean-clone CI run on
e9e7654), 1.62:1 against the 1.5:1 that the low-gear bandwidth allows.

**Cause.** Two parts. The DCO part turns the unit's share of 1/f^2 into hertz at
the centre codes' frequency, df = f^3 a / 2, and with fixed centre codes that
frequency is 3.196 GHz at tt, 3.015 GHz at ss_hot and 3.397 GHz at ff_cold (the
part's fcentre_ghz, runs below). f cubed alone spreads 1.43:1 (1.00, 0.84 and
1.20 of the value at 3.2 GHz), though the loop always runs the unit at 3.2 GHz. The unit's own capacitance step spread 1.13:1: at 3.2 GHz on the
1.649 pF tank it gave 24.25 kHz at tt, 22.79 kHz at ss_hot and 25.75 kHz at
ff_cold, and moved by less than 0.5 % between 0.8 and 1.0 V of differential
amplitude.

**Attempts.** One unit between two 3.2 GHz sources (1.3 V common mode, 0.9 V
differential peak), C stepped once, the capacitance from the fundamental of the
current; pair lengths 0.165 and 0.15 um unless given:

| pair width | tt | ss_hot | ff_cold | spread |
|---|---|---|---|---|
| 0.50 um (before) | 24.25 kHz | 22.79 kHz | 25.75 kHz | 1.13 |
| 0.50 um, 0.166 and 0.15 um | 25.86 | 24.30 | 27.45 | 1.13 |
| 0.52 um, 0.166 and 0.15 um | 27.35 | 25.76 | 28.98 | 1.13 |
| 0.54 um | 27.05 | 25.51 | 28.61 | 1.12 |
| 0.549 um | 27.68 | 26.13 | 29.26 | 1.12 |
| 0.56 um | 28.09 | 28.00 | 28.01 | 1.003 |
| 0.58 um | 28.79 | 28.71 | 28.71 | 1.003 |
| 0.60 um | 29.49 | 29.42 | 29.41 | 1.003 |
| 0.64 um | 30.90 | 30.86 | 30.81 | 1.003 |

Every width below 0.55 um falls in the kit's model bin from 0.42 um, whose step
moves with the corner; from 0.55 um the next bin's step does not.

**Fix.** Both pairs are 0.58 um wide, 30 nm inside the upper bin, for a unit of
about 28.7 kHz at 3.2 GHz at every corner: with sigma_t about 0.6 ps, that is a
low-gear bandwidth near 1.9 MHz at Kp = 1. `bank_cv_prop` (32 units, each step
against the tank's 1.649 pF):

| corner | unit | steps | thin-oxide stress, settled and with code edges |
|---|---|---|---|
| tt | 28.79 kHz (0.02967 fF) | 0.02963 to 0.02972 fF | 1.801 and 1.843 V |
| ss_hot | 28.70 kHz (0.02958 fF) | 0.02955 to 0.02963 fF | 1.750 and 1.772 V |
| ff_cold | 28.71 kHz (0.02959 fF) | 0.02955 to 0.02964 fF | 1.890 and 1.931 V |

The DCO part now gives the unit at 3.2 GHz (`unit_hz`). Its runs with the 0.58 um
pairs (`dco.measure()`, tail code 40, on 4fe9111; tt before the change, so its
figure there was scaled by hand):

| corner | centre codes' frequency | unit at the centre (old figure) | unit at 3.2 GHz |
|---|---|---|---|
| tt | 3.196 GHz | 29.13 kHz | 29.24 kHz |
| ss_hot | 3.015 GHz | 24.43 kHz | 29.22 kHz |
| ff_cold | 3.397 GHz | 35.09 kHz | 29.34 kHz |

At 3.2 GHz the unit spreads 1.004:1, and the old figure would have spread 1.44:1.
The DCO part reads 1.6 % above `bank_cv_prop` at tt (29.24 against 28.79 kHz),
and `bank_osc_prop` at tt gives 28.67 kHz scaled to 3.2 GHz.
