# flow: the logic's power is over the loop's budget

**Failure.** Row power added a budget of 2.0 mW for the logic until the flow ran.
The routed logic estimates 11.30 mW at the typical Liberty (`python3 flow/run.py
--write-power` of 2026-12-24 on 68c72fa), with REF and FB at 100 MHz and every
input toggling in 10 % of REF cycles, the activity propagated by OpenSTA. With the
loop's analogue 14.52 mW at tt (loop bench at tt on 012278a, 2026-12-24) row power
would read 25.82 mW against its 26, a margin of 0.18 mW.

**Cause.** The clock, not the data. Of the estimate, the flip-flops take 4.78 mW,
the clock tree 3.82 mW (103 clkbuf_16) and the gates 2.73 mW. With no data activity
at all the logic still takes 7.91 mW (the same layout, activity 0), and 20 %
activity gives 13.4 mW.
About 950 flip-flops run on REF, 464 of them in the filter, whose 32-entry mean line
holds 384 and shifts on every acting cycle in lock; a flip-flop with an enable
(edfxtp) still takes its clock each cycle.

**What the design holds now.** The loop bench reads the flow's estimate from
`flow/logic_power.toml` in place of the 2.0 mW budget, and the flow bench fails when
its own estimate moves more than 10 % from that file. The filter's delay line gave
way to a 32-cycle block mean (note on the power at the final tail code): 7.65 mW
and 5289 cells at the typical Liberty (`python3 flow/run.py --write-power` of
2026-12-25). Clock gating of the blocks idle in lock (the register file, the band
count, the amplitude control) would cut the clock's share further; it is not made.
