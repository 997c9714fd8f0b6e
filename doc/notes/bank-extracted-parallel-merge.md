# Banks: Magic's flat netlist of the coarse bank nearly doubled the DCO deck's time

**Failure.** Magic extracts each drawn finger and unit as its own device: the coarse
bank's 30 schematic devices (kit devices with m = U) came out as 768, the fine
bank's 320 stayed 320. The DCO tuning deck of the `blocks` bench at tt (one
transient, every code step) took 880 s of CPU with Magic's coarse netlist against
468 s with the coarse schematic, both with the fine bank extracted and run side by
side on the same machine (2026-12-23). The blocks and loop benches run that deck's
kind at every corner, so the sign-off run would not have fitted its CPU budget.

**Fix.** `layout/merge_parallel.py` (run by `make layout`) reads Magic's netlist
from `signoff extract` and merges devices that share every terminal, model, w and
l into one with m, each junction area and perimeter kept on the net it sits on;
parallel capacitors are summed, and every wiring capacitor is kept. The coarse bank
becomes 66 devices and 253 capacitors. `signoff/hawtc.toml` names these netlists
as each drawn bank's `extracted` netlist, which signoff's manual (drawn layouts)
requires to match the schematic and to hold at least half of Magic's capacitance. The same deck, run side by side
with the all-schematic deck, took 631 s against 590 s (2026-12-23). The
configurations of the two banks themselves simulate Magic's own netlist.

**Holds now.** `make layout` builds the merged netlists, and `make blocks`, `make
loop` and `signoff/hawtc.toml` simulate them. The loop bench's latency run that did
not finish in the clean-clone CI run on 0f04c0c was held up by KLU, not by the
merged netlist (note on KLU and the drawn coarse bank).
