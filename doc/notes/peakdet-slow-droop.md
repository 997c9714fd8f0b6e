# Peak detector: AHI a REF cycle late after an amplitude step down

**Seen.** R9 deck (`peakdet_setup.sp`, AT = 8, amplitude stepped down by about 11 %
1 ns after a REF edge). At tt with a 2 uA sink and 100 kOhm gate bias resistors
(50 fF coupling), S - R was still +7 mV at the next REF edge, so AHI read 1 for one
more cycle: 3 of 12 decisions wrong. At ss_hot with 4 uA and 30 kOhm (100 fF
coupling), S - R was +2.5 mV at that edge and 3 of 12 decisions were wrong again.

**Cause.** Two slow paths. The hold node S falls at the sink current over its
capacitance, and as it nears its new level the followers' peak conduction (an
exponential of the gap) takes back most of the sink current: S settles with
Cs n Vt / I, 5 ns at ss_hot with 4 uA on 440 fF. And the followers' gate
capacitance is large only near the peaks, so an amplitude step moves the coupled
gates' mean; the gate bias resistor restores it with RB (Cc + Cg): 100 kOhm x 58 fF
= 6 ns, and 30 kOhm x 118 fF at res/cap high = 4 ns.

**Fix.** 8 uA sinks on S and on R (2.5 ns at ss_hot) and 15 kOhm gate bias resistors
(about 2 ns at ss_hot). The R9 deck then read all 12 decisions right at tt, ss_hot
and ff_cold (ahi_wrong = 0). The shunt the resistors put on each tank node is in
the detectors bench (pd_tank_rpar_kohm: 18 kOhm at tt, 0.8 % of the tank's loss).
