# Model: the plant started a class-C core from rest

**Failure.** With CLASSB held at 0 from the first cycle, the plant's tank started
and gave FB edges, although a class-C core biased below threshold cannot start.

**Cause.** The plant's gate bias state began at class-B and settled toward class-C
with the 16 ns gate RC. Over the first cycles it was above the class-B half-way
point, so the start-up rule for class-B applied.

**Fix.** The gate bias state starts at the class of the first cycle. A test holds
CLASSB at 0 for 120 cycles and expects no FB edge and AHI = 0.
