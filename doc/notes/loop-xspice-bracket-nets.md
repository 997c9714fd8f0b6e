# XSPICE bridges cannot name bus nets with brackets

**Failure.** The first loop deck (loop_latency, tt) stopped in parsing: "Unexpected
[ - Arrays of arrays not allowed" on the dac_bridge instance whose output list held
CC[5] ... CC[0].

**Cause.** An XSPICE instance's port lists are bracketed vectors, and a node name
with brackets inside one reads as a nested vector. The plan writes bus ports bit by
bit with brackets (HAWTC block interfaces), which holds inside subcircuits and on X
lines, not in A-device lists.

**Fix.** The loop deck's top-level nets are cc5 ... cc0, cf63 ... cf0 and so on; the
X line of hawtc_pll connects them to its bracketed ports by position.
