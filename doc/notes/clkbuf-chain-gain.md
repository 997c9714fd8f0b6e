# Clock buffer: too little gain in three stages at ss_hot

**Failure.** The three-stage chain (2/4, 4/8, 12/24 um) with the trimmed
self-bias met the duty limit at the three corners (worst 1.8 %, ss_hot at
0.5 V), but a 0.4 V tank at ss_hot no longer switched it with the
cross-coupling in place, and without it the duty loop did not settle (VB moved
24 mV over the measuring window).

**Cause.** At ss_hot three minimum-length inverters with fanout 2 to 3 give too
little gain at 3.2 GHz; the 0.5 V class-B tank had no margin.

**Fix.** Four stages (2/4, 3/6, 6/12, 12/24 um; CK now driven from TP): the chain
switches a 0.3 V tank at ss_hot, and duty errors are 0.7 to 1.1 %. Power at tt
rose from 4.2 to 4.9 mW (budget 6.5 mW).

**Run.** `benches/clkbuf_duty.sp` at ss_hot with the 0.5 V step replaced by
0.4 V and 0.3 V, through `hawtcbench.clkbias.run_clkbuf`.
