# Loop and trip decks: FB's load in the logic moves the detector's trip 4.8 ps

**Seen.** With FB loaded in the loop and trip decks as the logic's input (one
sky130_fd_sc_hd__dfrtp_1 clock pin and 33 fF for the other nine clock pins of the FB
counter and its wire), the detector's trip at tt moved from -2.68 ps to -7.45 ps
(trip.measure at amplitude 0.905 V and VCT 1.291 V, the tt netlists of 3e575b2 and
the same with the load; brackets 0.48 and 0.43 ps).

**Cause.** The detector compares FB with FBB, and both leave hawtc_div16 through
equal inverters (1 um and 2 um) that each carried 5 fF of wire. The load slows FB's
edge alone, so FB - FBB crosses later and the loop holds FB earlier against REF.

**Holds now.** The decks carry the load, so the loop bench measures its trip and
judges its lock with it; the trip is a reported figure and no row limits it. The loop
bench at tt on ab7bac9 (with the core's precharge, merged) measured the trip at
-7.45 ps and locked: longest PD run 3, PD sum 0, mean of FB - REF - trip +0.14 ps,
peak 2.39 ps of its 3.96 ps band, 16.10 mW. An equal
load on FBB or a separate buffer for the logic's FB in hawtc_div16 would bring the
trip back; neither is in the design.
