# Peak detector: the trip depends on the tank's phase at REF's edge

**Seen.** At AT = 8, nominal devices, the pdmm bench's decisions put the trip at
-0.9 % of the target at tt and -0.5 % at ss_hot, while the trip run, which takes
the mean of S - R over the last nanosecond before each REF edge, put it at -0.4 %
and +0.4 %.

**Cause.** S droops between the tank's peaks by about 3 mV and is recharged at each
peak, so S - R carries a 156 ps sawtooth. In these benches REF's edge falls at the
same tank phase every cycle, near the sawtooth's top: at tt, S - R there is 1.7 mV
above its 1 ns mean, 0.5 % of the target. In the locked loop the phase at the edge
is set by the dividers' delay and can sit anywhere on the sawtooth.

**Fix.** None in the block: the taps are set on the 1 ns mean, and the spread of up
to 1 % either way belongs to the amplitude budget. More hold capacitance or less
sink current would cut the sawtooth but slow the settling after a step down (see
the note on the slow droop).
