# DCO core: the class-C gate bias took 2 us to follow vbc at ss_hot

**Failure.** After CLASSB fell, the pair's gate bias vbg reached its class-C value
(within 5 % of its 330 mV step) 2.04 us after the switch at ss_hot, against the
sequencer's CLASSC time of 2 us (start-up run, part 1, on de52f53; an earlier core
gave 19.6 us). 0.6 us after the switch vbg was still 25 mV above vbc.

**Cause.** vbg joins vbc through XSWC, a 2 / 0.15 um nfet_01v8 with its gate at VDD
and both ends near 0.9 V: 0.8 V of gate-source voltage against a threshold raised
by the body effect, so it barely conducted. vbg carries its own 1 pF and, through
the gate resistors, both 1.25 pF coupling capacitors, so its charge settled through
that switch for microseconds.

**Fix.** XSWC is an 8 / 0.15 um nfet_01v8_lvt. The same part-1 run gives the gate
bias within 5 % of its step 0.21, 0.39 and 0.13 us after the switch at tt, ss_hot
and ff_cold, and within 4 mV of the replica at 0.6 us (ss_hot). The design holds
this switch now.
