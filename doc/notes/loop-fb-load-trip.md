# Loop and trip decks: FB's load in the logic moves the detector's trip 4.8 ps

**Seen.** With FB loaded in the loop and trip decks as the logic's input (one
sky130_fd_sc_hd__dfrtp_1 clock pin and 33 fF for the other nine clock pins of the FB
counter and its wire), the detector's trip at tt moved from -2.68 ps to -7.45 ps
(trip.measure at amplitude 0.905 V and VCT 1.291 V, the tt netlists of 3e575b2 and
the same with the load; brackets 0.48 and 0.43 ps).

**Cause.** The detector compares FB with FBB, and both leave hawtc_div16 through
equal inverters (1 um and 2 um) that each carried 5 fF of wire. The load slows FB's
edge alone, so FB - FBB crosses later and the loop holds FB earlier against REF.

**Then.** The loop bench at tt on de52f53 (the junction areas merged) stopped: the
trip's coarse sweep of +-12 ps showed one decision only, and a wider sweep put the
trip between -10 and -15 ps.

**Fix.** hawtc_div16 has a third output, FBL, in phase with FB, from an inverter of
its own on the path-select node MA, with a twin on MB so both nodes carry the same
load. The logic takes FBL, which carries the logic's load in the loop and trip decks;
FB and FBB reach the detector alone, equally loaded. trip.measure at tt (amplitude
0.861 V, VCT 1.292 V) gives -4.19 ps (bracket 0.25 ps) with the load on FBL. The
coarse sweep now spans +-20 ps. The design holds FBL now.
