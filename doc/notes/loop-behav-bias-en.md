# Behavioural bias: an internal net named like a port

**Failure.** The first DCO tuning run on the behavioural views (dco.tune through the
DCO tuning deck, tt, all twelve leaf blocks behavioural) stopped at the operating
point: "singular matrix: check node b.xbias.ben#branch", then gmin and source
stepping failed.

**Cause.** The behavioural bias block turned EN into a 0..1 weight on an internal net
it called `en`. ngspice's node names ignore case, so `en` was the port EN: the
B-source drove the port that the deck's EN source also drives.

**Fix.** The weight net is `wen`. The same run then gave 3.1787 GHz at CC = 31,
CF = 32, CP = 16, a fine step of 319 kHz and a proportional unit of 20.2 kHz. Every
behavioural view's internal nets were checked against its ports.
