# Measurements judged short and non-finite records

**Failure.** The loop bench's lock test judged the last three cycles of a locked
orbit as locked, and a record with one phase error of NaN as not locked, with a
mean and peak of NaN. The model's jitter integral returned NaN for a carrier or a
band edge of NaN, and its DCO noise, FoM and bandwidth passed on a NaN noise term
as a NaN figure. The crossing finder skipped NaN samples and gave a crossing that
was not finite beside an infinite time.

**Cause.** The functions checked the shape of what they were given but not its
length against what they judge, nor that every number in it was finite.

**Fix.** The measurement functions of the benches and the model raise on a record
shorter than they need and on any value that is not finite, through one check in
each (`finite` in the benches' common module, raising BenchError, and in the
model, raising ModelError). The lock test needs its window of 12 cycles (the 10
cycles before the step in the step run are judged as a window of 10); a step
record must run at least one cycle past the step; the slip count and the supply
power need a record that covers their window; a waveform file must hold finite
x y pairs; the model's noise fit refuses a term that is not finite. A sweep point
of a running tank may not carry NaN, while a stopped tank's frequency and
conduction angle still may. Tests give each function a truncated, a NaN or an
infinite input beside its known answer.
