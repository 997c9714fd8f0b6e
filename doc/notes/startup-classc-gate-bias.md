# Start-up run: the class-C gate bias settles in microseconds

**Failure.** In the held-tank part of the start-up run, with the core that
precharges the tail DAC's gate filter, the pair's gate bias (vbg) took 6.6 us at
tt and 19.6 us at ss_hot after CLASSB fell to come within 5 % of its step to the
replica's IREF_BP (275 and 150 mV steps), and 0.90 us at ff_cold (395 mV). The
sequencer allows 2 us of gate-bias settling in CLASSC (the blocks bench's
start-up part alone on ecee55a at tt and ff_cold, on 68ba00e at ss_hot).

**Cause.** What the record shows: at ss_hot vbg stays 100 to 140 mV above the
filtered vbc for several microseconds after the switch (1.199 against 1.094 V 2 us
after it), so the class switch XSWC, a regular-threshold device whose gate is at
VDD and whose source sits near 1.1 V, conducts weakly there. At tt vbg and vbc fall
together once the class-change bypass has ended, 30 to 45 mV above IREF_BP, so the
charge of vbg's capacitors leaves through the filter's 330 k.

**Status.** Not fixed here; the core holds the filter and switch as described.
The model's class time constant is fitted from these times, so the fitted
plant carries the slow class change into the cold start.

**Now.** Fixed later by the class switch's lvt device (note on the class-C gate
switch): the gate bias settles 0.21, 0.39 and 0.13 us after the switch at tt,
ss_hot and ff_cold (start-up part of the `blocks` bench, runs of 2026-12-24).
